#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
for tool in yosys iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

total=0
for block in alfos_seq alfos_tcomp; do
  rtl=rtl/$block.sv

  # REGISTERED OUTPUTS
  # A decode of registered state behaves like a register in a zero-delay simulation, so the netlist is checked instead.
  # A latch stops yosys, because read_slang infers one without a warning.
  yosys -q -l "$out/$block.yosys.log" -p "read_slang $rtl --top $block; synth -flatten -top $block; select -assert-none t:\$_DLATCH* t:\$_SR_*; opt_clean -purge; write_json $out/$block.json"
  unregistered=$(python3 rtl/tb/registered_outputs.py "$out/$block.json" "$block")

  # SIMULATION
  iverilog -g2012 -Wall -o "$out/${block}_tb.vvp" "$rtl" "rtl/tb/${block}_tb.sv"
  vvp -n "$out/${block}_tb.vvp" "+unregistered=$unregistered" > "$out/$block.log"

  last=$(grep -E '^[A-Za-z_]+ = ' "$out/$block.log" | tail -n 1 || true)
  if ! [[ $last =~ ^failures\ =\ ([0-9]+)$ ]]; then
    cat "$out/$block.log"
    echo "error: the $block testbench did not finish with a failure count" >&2
    exit 1
  fi

  # The row takes one failure count, so each bench's own count is reworded.
  sed '/^failures = /d' "$out/$block.log"
  echo "$block: ${BASH_REMATCH[1]} failures"
  total=$((total + BASH_REMATCH[1]))
done

echo "failures = $total"
