#!/bin/sh
# Controller RTL tests in Icarus, from both ends of the density range and from its reset value.
# With no argument every case runs: the rules, reset and the reference model, then the converter
# plant at comparator lags of 1 to 4 periods. "sh tests/rtl/run.sh logic" leaves the converter
# plant out.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=$root/build/rtl
mkdir -p "$work"

case "${1:-all}" in
    all) cases= ;;
    logic) cases=+logic ;;
    *) echo "usage: sh tests/rtl/run.sh [all|logic]" >&2; exit 2 ;;
esac

passed=0
failed=0
for reset in 0 63 48; do
    image=$work/controller_tb_$reset.vvp
    log=$work/controller_tb_$reset.log
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Wno-timescale \
        -s controller_tb -P controller_tb.DENSITY_RESET=$reset -o "$image" \
        "$root/tests/rtl/controller_tb.sv" "$root/rtl/controller.sv" \
        "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" >"$log" 2>&1 &&
        vvp -n "$image" $cases >>"$log" 2>&1
    sed -n 's/^\(PASS\|FAIL\) /DENSITY_RESET='"$reset"' &/p' "$log"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$summary" ]; then
        echo "DENSITY_RESET=$reset FAIL simulation did not finish, see $log"
        failed=$((failed + 1))
        continue
    fi
    passed=$((passed + $(echo "$summary" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$summary" | cut -d' ' -f3)))
done

# A failure listed in misses.txt is a known miss: printed and counted, but it does not fail the
# test. Any other failure does, and so does a run that did not finish.
misses=$root/tests/rtl/misses.txt
[ -r "$misses" ] || { echo "FAIL $misses is missing"; exit 1; }
listed=0
unlisted=0
for log in "$work"/controller_tb_*.log; do
    reset=${log##*_tb_}
    reset=${reset%.log}
    for name in $(awk '$1 == "FAIL" { print $2 }' "$log"); do
        if grep -qx "DENSITY_RESET=$reset $name" "$misses"; then
            listed=$((listed + 1))
        else
            echo "DENSITY_RESET=$reset $name failed and is not a listed miss"
            unlisted=$((unlisted + 1))
        fi
    done
done
echo "$passed passed, $failed failed ($listed of them listed misses in tests/rtl/misses.txt)"
[ "$unlisted" -eq 0 ] && [ "$((failed - listed))" -eq 0 ]
