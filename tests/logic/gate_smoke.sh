#!/usr/bin/env bash
# Transistor-level smoke run of the controller's gate netlist at tt
set -euo pipefail

source_deck=tests/logic/gate_smoke.sp
build=build/ctrl
deck=$build/gate_smoke.sp

fail() {
    echo "gate smoke: $*" >&2
    exit 1
}

command -v ngspice >/dev/null 2>&1 || fail "ngspice not found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || fail "sky130A not found under PDK_ROOT=$PDK_ROOT"
for file in "$build/ldo_ctrl.spice" "$build/ldo_ctrl_reset.nodeset"; do
    [ -f "$file" ] || fail "$file is missing (make ctrl-netlist)"
done

frames=$(sed -n 's/^\* frames: //p' "$source_deck")
[ -n "$frames" ] || fail "no '* frames:' line in $source_deck"
sed "s#^\.lib sky130A/#.lib $PDK_ROOT/sky130A/#" "$source_deck" >"$deck"
# shellcheck disable=SC2086
python3 scripts/frames.py $frames -o "$build/gate_smoke_sources.sp"

# The kit's models need HSPICE compatibility, which ngspice takes from a start-up file.
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$build/.spiceinit"
export SPICE_USERINIT_DIR=$build

# smoke run with the reset nodesets
start=$(date +%s)
ngspice -b -o "$build/gate_smoke.log" "$deck" >/dev/null 2>&1 || fail "ngspice failed, see $build/gate_smoke.log"
seconds=$(( $(date +%s) - start ))
grep -E '^[a-z_]+ = ' "$build/gate_smoke.log" || true
echo "gate smoke: ngspice took ${seconds} s"
grep -qx 'smoke_ok = 1' "$build/gate_smoke.log" || fail "wrong result, see $build/gate_smoke.log"

# Operating point without the nodesets, for information only
plain="$build/gate_smoke_plain_op.sp"
awk '
    /ldo_ctrl_reset\.nodeset/ { next }
    /^\.control/ {
        print ".control"
        print "set num_threads=1"
        print "op"
        print "echo \"plain_op_sel_v = $&v(sel0) $&v(sel1) $&v(sel2) $&v(sel3)\""
        print "echo \"plain_op_sink_v = $&v(sink_en) $&v(sink_on)\""
        print "echo \"plain_op_reset_n_v = $&v(xchip.xctrl.reset_n)\""
        print ".endc"
        skip = 1
        next
    }
    /^\.endc/ { skip = 0; next }
    !skip { print }
' "$deck" >"$plain"
if ngspice -b -o "$build/gate_smoke_plain_op.log" "$plain" >/dev/null 2>&1; then
    grep -E '^plain_op_[a-z_]+ = ' "$build/gate_smoke_plain_op.log" || echo "gate smoke: operating point without nodesets printed nothing"
else
    echo "gate smoke: operating point without nodesets failed, see $build/gate_smoke_plain_op.log"
fi
echo "gate smoke: pass"
