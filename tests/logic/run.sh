#!/usr/bin/env bash
# Controller bench in Icarus, prints failures = N
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "logic bench: $tool not found" >&2
        exit 1
    fi
done

iverilog -g2012 -Wall -Wno-timescale -s tb_ldo_ctrl -o "$out/tb_ldo_ctrl.vvp" \
    rtl/ldo_ctrl.sv tests/logic/tb_ldo_ctrl.sv 2>&1 | tee "$out/compile.log" >&2

# vvp exits 0 even when the bench stops early, so the log must hold the closing line.
vvp -n "$out/tb_ldo_ctrl.vvp" >"$out/sim.log" 2>&1 || {
    cat "$out/sim.log" >&2
    echo "logic bench: vvp failed" >&2
    exit 1
}

grep -v '^failures = ' "$out/sim.log" >&2 || true
count=$(grep -c '^failures = [0-9][0-9]*$' "$out/sim.log" || true)
if [ "$count" != 1 ]; then
    echo "logic bench: expected one 'failures =' line in $out/sim.log, found $count" >&2
    exit 1
fi
grep '^failures = ' "$out/sim.log"
