#!/usr/bin/env bash
# Sequencer testbench in Icarus; prints failures and unknown_outputs.
set -euo pipefail
folder=${1:-${SIGNOFF_DIR:?}}
mkdir -p "$folder"
iverilog -g2012 -o "$folder/stivra_seq_tb.vvp" rtl/stivra_seq.sv benches/signoff/stivra_seq_tb.sv
vvp -n "$folder/stivra_seq_tb.vvp" > "$folder/stivra_seq_tb.log"
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$folder/stivra_seq_tb.log"
test "$(grep -cE '^(failures|unknown_outputs) = [0-9]+$' "$folder/stivra_seq_tb.log")" -eq 2
