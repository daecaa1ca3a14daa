#!/bin/sh
# The controller through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME) from rtl/controller.sv,
# then the routed layout timed alone at the slow and at the fast corner with the 5% derate, and its
# routing checked. Prints the figures of the bench "flow" (signoff/jerrail.toml; make flow).
# Everything it writes goes to build/flow, emptied first, so no figure comes from an older run.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
python=$root/build/venv/bin/python

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name the OpenROAD flow scripts"
for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -x "$python" ] || fail "$python is missing (make venv)"

# the flow's make runs alone, whatever make called this
unset MAKEFLAGS MFLAGS
rm -rf "$work"
mkdir -p "$work/figures"
# One thread, so that the routed result does not depend on the machine
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}
echo "flow: the stock flow, log in build/flow/flow.log"
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the stock flow stopped (build/flow/flow.log)"
fi
orfs vars > "$work/vars.log" 2>&1 || fail "make vars failed (build/flow/vars.log)"
# the flow's last table of its steps' times
awk '/^Log +Elapsed/ { table = "" } /^(Log|[0-9]_[0-9a-z_]+|Total) / { table = table $0 "\n" }
     END { printf "%s", table }' "$work/flow.log"

export JERRAIL_VARS="$work/objects/sky130hd/controller/base/vars.tcl"
export JERRAIL_FIGURES="$work/figures"
for corner in slow fast; do
    JERRAIL_CORNER=$corner openroad -no_init -threads 1 -exit flow/sta.tcl > "$work/figures/sta_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed (build/flow/figures/sta_$corner.log)"
done
openroad -no_init -threads 1 -exit flow/drc.tcl > "$work/figures/drc.log" 2>&1 ||
    fail "the final layout's check failed (build/flow/figures/drc.log)"

PYTHONPATH=python "$python" -m jerrail.flow_figures "$work/figures" \
    "$work/reports/sky130hd/controller/base/5_route_drc.rpt"
