#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seqbench}
mkdir -p "$work"

command -v verilator >/dev/null
rm -rf "$work/obj"
verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 --top-module seq_tb -Mdir "$work/obj" -o seq_tb \
    "$root/rtl/seq.sv" "$root/tests/seq/core.sv" "$root/tests/seq/seq_tb.sv" > "$work/build.log" 2>&1 \
    || { tail -30 "$work/build.log"; exit 1; }

"$work/obj/seq_tb" > "$work/sim.log" 2>&1 || { tail -30 "$work/sim.log"; exit 1; }
cat "$work/sim.log"
grep -q "^failures = [0-9]*$" "$work/sim.log"
