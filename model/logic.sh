#!/bin/sh
# Logic bench: the model's unit test, the controller's self-checking bench around the model and
# the controller's reset test, in Icarus. Prints `failures = N` (the bench's and the unit test's
# failed checks; known misses in model/logic_misses.txt are printed and not counted),
# `unknown_outputs = N` and `sink_cycles_settled = N` (cycles with the sink on where it must be
# off: the bench's measured windows and the last 1 us of its ratio change). Exits 1 when a run does not finish or a line cannot be read.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=$root/build/model/logic
mkdir -p "$work"

die() {
    echo "model/logic.sh: $*" >&2
    exit 1
}

# The figure of a log: exactly one `name = integer` line
figure() {
    count=$(grep -cE "^$1 = " "$2")
    [ "$count" -eq 1 ] || die "$2 holds $count lines '$1 = ...', not one"
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    [ -n "$value" ] || die "unreadable line in $2: $(grep -E "^$1 = " "$2")"
    echo "$value"
}

# Unit test of the model
sh "$root/model/unit.sh" >"$work/unit.log" 2>&1
grep -E '^(PASS|FAIL) ' "$work/unit.log" | sed 's/^/unit: /'
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/unit.log" | tail -n 1)
[ -n "$summary" ] || die "the model's unit test did not finish, see $work/unit.log"
unit_failed=$(echo "$summary" | cut -d' ' -f3)

# Both benches compiled with the kit's clock gate, as the RTL test does
for bench in logic_tb reset_tb; do
    case $bench in
        logic_tb) sources="$root/model/logic_tb.sv $root/model/jerrail_rn.sv $root/model/jerrail_model.sv" ;;
        reset_tb) sources="$root/model/reset_tb.sv" ;;
    esac
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wno-timescale -s $bench -o "$work/$bench.vvp" \
        $sources "$root/rtl/controller.sv" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        >"$work/$bench.compile.log" 2>&1 || die "iverilog failed on $bench, see $work/$bench.compile.log"
done

# Reset from an all-unknown start
log=$work/reset_tb.log
vvp -n "$work/reset_tb.vvp" >"$log" 2>&1 || die "reset_tb stopped, see $log"
grep -E '^(PASS|FAIL|  )' "$log"
grep -qx "PASS unknown_before_reset.*" "$log" || die "the reset test saw no unknown output before the reset, see $log"
unknown=$(figure unknown_outputs "$log") || exit 1
echo "unknown_outputs = $unknown"

# Controller and model, with the parameters fitted at tt (make model-params)
log=$work/logic_tb.log
vvp -n "$work/logic_tb.vvp" +params="$root/model/params_fitted_tt.txt" \
    +misses="$root/model/logic_misses.txt" >"$log" 2>&1 || die "logic_tb stopped, see $log"
grep -E '^(PASS|FAIL|checks:|  )' "$log"
bench_failed=$(figure failures "$log") || exit 1
sink_settled=$(figure sink_cycles_settled "$log") || exit 1

echo "unit test: $unit_failed failed; logic bench: $bench_failed failed"
echo "failures = $((unit_failed + bench_failed))"
echo "sink_cycles_settled = $sink_settled"
