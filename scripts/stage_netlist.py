"""Simulation netlist of a drawn stage, from Magic's flat extraction (scripts/extract.tcl).

    python3 scripts/stage_netlist.py CELL FLAT.spice SCHEMATIC.sp OUT.spice

The subcircuit takes the stage's name and its schematic's port order, so the chain's decks
instantiate it as they do the schematic. Labelled nets that are not ports keep their names
(the nets that benches probe are labelled in the stage's top cell), and Magic's '#' in the
names of unlabelled nets becomes '_'.

Magic extracts every finger of a MOS device as a device of its own, so the drawn gain-5 stage
holds 222 transistors where its schematic holds 43, and a chain run takes twice as long.
Fingers in parallel (same model, gate, bulk, length and finger width, between the same two
nets, either way round) become one device with nf fingers, the total width, and the sums of
their junction areas and perimeters, which is how the schematic draws them. Shorted dummies
merge likewise. Every capacitor, resistor and MIM device is copied unchanged. The kit draws a
device's mismatch once, scaled by 1/sqrt(w l) of the whole device, so one merged device has
the spread of the mean of its fingers' independent draws.
"""

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "as", "pd", "ps")


def joined(path):
    """Lines of a SPICE file with continuation lines joined and comments left out."""
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def schematic_ports(path, cell):
    for line in joined(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise SystemExit(f"stage_netlist: {path} holds no subcircuit {cell}")


def net(name):
    return name.replace("#", "_")


def merged(lines):
    """Element lines with the parallel fingers of each MOS device merged."""
    result, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            settings = dict(word.split("=", 1) for word in words[6:])
            if set(settings) != {"w", "l", *SUMMED}:
                raise SystemExit(f"stage_netlist: can't read the device {words[0]} ({' '.join(words[6:])})")
            key = (model, gate, bulk, frozenset((drain, source)), settings["l"], settings["w"])
            sizes = {name: float(settings[name]) for name in SUMMED}
            if key not in groups:
                groups[key] = {"name": words[0], "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                               "model": model, "l": settings["l"], "w": float(settings["w"]), "nf": 0,
                               **{name: 0.0 for name in SUMMED}}
            group = groups[key]
            if drain != group["drain"]:
                sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
            group["nf"] += 1
            for name in SUMMED:
                group[name] += sizes[name]
        else:
            result.append(line)
    return [device(group) for group in groups.values()] + result


def device(group):
    sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
            f"w={group['w'] * group['nf']:.6g} l={group['l']} nf={group['nf']} {sizes}")


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    cell, flat, schematic, target = sys.argv[1:]
    lines = joined(flat)
    headers = [index for index, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if len(headers) != 1:
        raise SystemExit(f"stage_netlist: {flat} holds {len(headers)} subcircuits, not one flat cell")
    start = headers[0]
    end = next((index for index in range(start, len(lines)) if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SystemExit(f"stage_netlist: {flat} has no .ends")
    ports = schematic_ports(schematic, cell)
    labelled = lines[start].split()[2:]
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise SystemExit(f"stage_netlist: the layout of {cell} has no port {', '.join(missing)}")
    body = [" ".join(net(word) if index and "=" not in word else word for index, word in enumerate(line.split()))
            for line in lines[start + 1:end]]
    output = merged(body)
    before = sum(1 for line in body if line[:1] in "xX")
    after = sum(1 for line in output if line[:1] in "xX")
    with open(target, "w") as handle:
        handle.write(f"* {cell}: written by scripts/stage_netlist.py from Magic's extraction {flat}\n")
        handle.write(f"* {before} devices, {after} after merging the fingers of each MOS device\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n" + "\n".join(output) + f"\n.ends {cell}\n")
    print(f"stage_netlist: {target}: {before} devices, {after} after merging fingers")


if __name__ == "__main__":
    main()
