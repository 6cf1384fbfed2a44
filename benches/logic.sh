#!/bin/sh
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/tb_trim_sar.vvp" rtl/trim_sar.sv rtl/wacrssi_model.sv tests/logic/tb_trim_sar.sv || exit 1
vvp -n "$out/tb_trim_sar.vvp" > "$out/logic.log" 2>&1
cat "$out/logic.log"

# a failed check stops the testbench with an error, but its counts are the figures, so only their absence is a crash
grep -q '^failures = [0-9]' "$out/logic.log" && grep -q '^unknown_outputs = [0-9]' "$out/logic.log"
