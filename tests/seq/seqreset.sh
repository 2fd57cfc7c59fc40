#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqreset}
mkdir -p "$work"

command -v iverilog >/dev/null
command -v vvp >/dev/null
iverilog -g2012 -o "$work/seq_reset_tb.vvp" -s seq_reset_tb \
    "$root/rtl/seq.sv" "$root/tests/seq/seq_reset_tb.sv" > "$work/build.log" 2>&1 \
    || { cat "$work/build.log"; exit 1; }

vvp -n "$work/seq_reset_tb.vvp" > "$work/sim.log" 2>&1 || { cat "$work/sim.log"; exit 1; }
cat "$work/sim.log"
grep -q "^unknown_outputs = [0-9]*$" "$work/sim.log"
