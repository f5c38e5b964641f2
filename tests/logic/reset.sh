#!/usr/bin/env bash
# Reset bench of the controller's gate netlist in Icarus, prints unknown_outputs = N
set -euo pipefail

out=${SIGNOFF_DIR:-build/reset}
netlist=${RESET_NETLIST:-build/ctrl/ldo_ctrl.v}

fail() {
    echo "reset bench: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done

# kit cell models
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "cell models not found: $file"
done

# gate netlist from make ctrl-netlist
[ -f "$netlist" ] || fail "gate netlist not found: $netlist (make ctrl-netlist)"
if [ -z "${RESET_NETLIST:-}" ]; then
    for source in rtl/ldo_ctrl.sv synth/ldo_ctrl.tcl; do
        [ "$netlist" -nt "$source" ] || fail "$netlist is older than $source (make ctrl-netlist)"
    done
fi

mkdir -p "$out"
rm -f "$out/tb_ldo_ctrl_reset.vvp" "$out/reset.log"

# The functional models with a unit delay on every cell keep each flip-flop's Q apart from the
# clock edge that moves it, so no zero-delay races between registers.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_ldo_ctrl_reset -o "$out/tb_ldo_ctrl_reset.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" tests/logic/tb_ldo_ctrl_reset.sv \
    >"$out/compile.log" 2>&1 || {
    cat "$out/compile.log" >&2
    fail "compile failed"
}

vvp -n "$out/tb_ldo_ctrl_reset.vvp" >"$out/reset.log" 2>&1 || {
    cat "$out/reset.log" >&2
    fail "vvp failed"
}

# vvp exits 0 when the bench stops early, so the log must end with its figures.
for figure in wrong_outputs unknown_outputs; do
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/reset.log" || true)
    if [ "$count" != 1 ]; then
        cat "$out/reset.log" >&2
        fail "expected one '$figure =' line in $out/reset.log, found $count"
    fi
done
[ "$(tail -n 1 "$out/reset.log" | cut -d' ' -f1)" = unknown_outputs ] || {
    cat "$out/reset.log" >&2
    fail "$out/reset.log does not end with unknown_outputs"
}

grep -v -e '^wrong_outputs = ' -e '^unknown_outputs = ' "$out/reset.log" >&2 || true
grep -e '^wrong_outputs = ' -e '^unknown_outputs = ' "$out/reset.log"
