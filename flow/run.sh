#!/usr/bin/env bash
# Controller through the stock OpenROAD flow on sky130hd, prints route violations and worst slacks
# usage: flow/run.sh [SLOW_CORNER]   the slow library's corner, ss_100C_1v60 unless named
set -euo pipefail

slow=${1:-ss_100C_1v60}

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
netlist=build/ctrl/ldo_ctrl.v
threads=${FLOW_THREADS:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME='${FLOW_HOME:-}'"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for corner in "$slow" ff_n40C_1v95; do
    lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
    [ -f "$lib" ] || fail "liberty not found: $lib"
done

# gate netlist from make ctrl-netlist
[ -f "$netlist" ] || fail "gate netlist not found: $netlist (make ctrl-netlist)"
for source in rtl/ldo_ctrl.sv synth/ldo_ctrl.tcl; do
    [ "$netlist" -nt "$source" ] || fail "$netlist is older than $source (make ctrl-netlist)"
done

# every run starts clean, so that no report of an earlier run is read
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        LDO_CTRL_NETLIST="$root/$netlist" LDO_SLOW_CORNER="$slow" NUM_CORES="$threads" finish >"$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
fi

design=sky130hd/ldo_ctrl/base
python3 flow/flow_report.py "$out/logs/$design/5_2_route.log" "$out/reports/$design/6_finish.rpt"
