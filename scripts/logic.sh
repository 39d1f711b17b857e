#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
rtl=rtl/alfos_seq.sv
for tool in yosys iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# REGISTERED OUTPUTS
# A decode of registered state behaves like a register in a zero-delay simulation, so the netlist is checked instead.
yosys -q -l "$out/yosys.log" -p "read_slang $rtl --top alfos_seq; synth -flatten -top alfos_seq; opt_clean -purge; write_json $out/alfos_seq.json"
unregistered=$(python3 rtl/tb/registered_outputs.py "$out/alfos_seq.json" alfos_seq)

# SIMULATION
iverilog -g2012 -Wall -o "$out/alfos_seq_tb.vvp" "$rtl" rtl/tb/alfos_seq_tb.sv
vvp -n "$out/alfos_seq_tb.vvp" "+unregistered=$unregistered" > "$out/logic.log"
cat "$out/logic.log"

last=$(grep -E '^[A-Za-z_]+ = ' "$out/logic.log" | tail -n 1)
if ! [[ $last =~ ^failures\ =\ [0-9]+$ ]]; then
  echo "error: the testbench did not finish with a failure count" >&2
  exit 1
fi
