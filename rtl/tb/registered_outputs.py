#!/usr/bin/env python3
import json
import sys

netlist = json.load(open(sys.argv[1]))
top = sys.argv[2]
module = netlist["modules"][top]

registered = set()
for cell in module["cells"].values():
    if "DFF" in cell["type"]:
        registered.update(bit for bit in cell["connections"].get("Q", []) if isinstance(bit, int))

unregistered = 0
for name, port in module["ports"].items():
    if port["direction"] != "output":
        continue
    for index, bit in enumerate(port["bits"]):
        if bit not in registered:
            unregistered += 1
            print(f"FAIL: output {name}[{index}] is not driven by a flip-flop", file=sys.stderr)

if not any(port["direction"] == "output" for port in module["ports"].values()):
    sys.exit(f"error: {top} has no outputs in {sys.argv[1]}")
print(unregistered)
