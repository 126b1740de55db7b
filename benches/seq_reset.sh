#!/usr/bin/env bash
set -euo pipefail

out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -Wall -Wno-timescale -o "$out/seq_reset.vvp" rtl/storvga_seq.sv benches/seq_reset_tb.sv
vvp -n "$out/seq_reset.vvp" > "$out/seq_reset.log"
cat "$out/seq_reset.log"

# a bench that stopped early prints no figure
grep -Eq '^unknown_outputs = [0-9]+$' "$out/seq_reset.log"
