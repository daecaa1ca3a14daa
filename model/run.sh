#!/bin/sh
# Converter run on the model: compiles model_run into build/model once (again when a source
# changes), then runs it with the arguments given, for example
#   sh model/run.sh +params=model/params_fitted_tt.txt +mode=half +load_ua=300
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=$root/build/model
image=$work/model_run.vvp
sources="$root/model/model_run.sv $root/model/jerrail_rn.sv $root/model/jerrail_model.sv $root/rtl/controller.sv"

for source in $sources "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"; do
    [ -r "$source" ] || { echo "model/run.sh: $source is missing" >&2; exit 1; }
done

stale=0
[ -f "$image" ] || stale=1
for source in $sources; do
    [ "$stale" -eq 1 ] || [ "$source" -nt "$image" ] && stale=1
done

# Compiled to a file of its own and moved, so that runs started together never read half an image
if [ "$stale" -eq 1 ]; then
    mkdir -p "$work"
    scratch=$(mktemp "$work/model_run.XXXXXX")
    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wno-timescale -s model_run -o "$scratch" \
            $sources "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" >"$scratch.log" 2>&1; then
        cat "$scratch.log" >&2
        rm -f "$scratch" "$scratch.log"
        echo "model/run.sh: iverilog failed" >&2
        exit 1
    fi
    rm -f "$scratch.log"
    mv -f "$scratch" "$image"
fi

exec vvp -n "$image" "$@"
