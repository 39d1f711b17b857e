"""Command bench `model`: `python3 -m alfos.model_bench`, run by signoff at each corner and sample.

It simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the decks under
benches/model, reads the capacitors of both stages from the netlist, builds the model's
parameters, and runs the gain deck on transistors in both ranges, which the model is compared
with. The range-mode run goes on beside the block decks, so the bench holds two ngspice runs at
most. Every parameter goes to the log and to parameters.json in $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import brentq

from alfos import benches, measure, model
from alfos.measure import MeasureError

ROOT = os.getcwd()
TICK = model.TICK
PERIOD = model.PERIOD
GAP = model.GAP
UNIT = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
CDS_FIT_RANGE = 0.55        # V differential, over the 492 mV of full scale in range mode
GAIN5_FIT_RANGE = 1.0       # V differential, over the 615 mV of full scale
TRANSFER_DEGREE = 5


# ENVIRONMENT AND DECKS

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set, so the bench was not started by signoff")
    return value


def expand(path, skipped):
    """Deck lines with .include expanded, leaving out the files of cells that the netlist holds."""
    lines = []
    for line in open(path):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
        if os.path.splitext(os.path.basename(target))[0].lower() in skipped:
            continue
        lines.extend(expand(target, skipped))
    return lines


def start_deck(name, lines, outputs):
    """Writes the deck behind the header and netlist and starts ngspice on it in $SIGNOFF_DIR."""
    folder = environment("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    with open(deck, "w") as handle:
        handle.write(lines[0] + "\n")
        handle.write(f".include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n")
        handle.write("\n".join(body) + "\n.end\n")
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    process = subprocess.Popen(["ngspice", "-b", deck, "-o", log], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return name, process, log, outputs


def finish_deck(started):
    """Waits for a started deck and fails on any ngspice error or missing output."""
    name, process, log, outputs = started
    folder = environment("SIGNOFF_DIR")
    returncode = process.wait()
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|timestep too small|aborted|singular matrix|no convergence", line, re.IGNORECASE)]
    if returncode != 0 or problems:
        raise MeasureError(f"{name}: ngspice failed (exit {returncode}): {'; '.join(problems[:3]) or 'see ' + log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise MeasureError(f"{name}: ngspice wrote no {output}")
    return folder


def stop_decks(started):
    """Ends every started deck that is still running."""
    for _, process, _, _ in started:
        if process.poll() is None:
            process.kill()
            process.wait()


def run_deck(name, lines, outputs):
    return finish_deck(start_deck(name, lines, outputs))


def block_deck(name, outputs, extra=()):
    """A deck of benches/model, with extra lines ahead of its control section."""
    lines = expand(os.path.join(ROOT, "benches", "model", f"{name}.sp"), set())
    control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    return run_deck(name, lines[:control] + list(extra) + lines[control:], outputs)


# NETLIST

def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"netlist: can't read the value {text}")
    return float(match.group(1)) * UNIT.get(match.group(2) or "", 1.0)


def read_netlist(path):
    """{subcircuit: [element fields]}, continuation lines joined and case folded."""
    cells, current, lines = {}, None, []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current].append(words)
    return cells


def capacitors(elements, unit_values):
    """(node, node, farads) of every MIM device and wiring capacitor of a subcircuit."""
    found = []
    for words in elements:
        if words[0].startswith("c"):
            found.append((words[1], words[2], value(words[3])))
        elif words[0].startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words:
            size = mim_size(words)
            found.append((words[1], words[2], unit_values[size]))
    return found


def mim_size(words):
    settings = dict(word.split("=", 1) for word in words if "=" in word)
    multiplier = value(settings.get("m", "1")) * value(settings.get("mf", "1"))
    return value(settings["w"]), value(settings["l"]), multiplier


def unit_capacitances(cells):
    """Capacitance of each MIM size in the netlist, from an AC run of the kit's model."""
    sizes = sorted({mim_size(words) for elements in cells.values() for words in elements
                    if words[0].startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in words})
    lines = ["ALFOS model parameters: MIM capacitance of each size in the netlist"]
    for index, (width, length, multiplier) in enumerate(sizes):
        lines += [f"vcap{index} top{index} 0 dc 0 ac 1",
                  f"xcap{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g} m={multiplier:g}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"let c{index} = abs(imag(i(vcap{index})))/(2*pi*1e6)" for index in range(len(sizes))]
    lines += [f"print {' '.join(f'c{index}' for index in range(len(sizes)))} > capacitors.txt", ".endc"]
    run_deck("capacitors", lines, ["capacitors.txt"])
    return {size: benches.read_scalar("capacitors.txt", f"c{index}") for index, size in enumerate(sizes)}


def stage_capacitors(found, sides, clock_steps):
    """Cs, Cf, bank, parasitic, bridge and coupled clock charge of a stage's two virtual grounds.

    sides holds (virtual ground, input, feedback plate) for side p and side n, and the bank's
    plate as a fourth entry where the stage has a range bank.
    """
    grounds = [side[0] for side in sides]
    result = {"sampling": [0.0, 0.0], "feedback": [0.0, 0.0], "bank": [0.0, 0.0], "parasitic": [0.0, 0.0],
              "bridge": 0.0, "clock_charge": [0.0, 0.0]}
    for first, second, farads in found:
        if set((first, second)) == set(grounds):
            result["bridge"] += farads
            continue
        for index, (ground, source, plate, *bank) in enumerate(sides):
            if ground not in (first, second) or first == second:
                continue
            other = second if first == ground else first
            if other == source:
                result["sampling"][index] += farads
            elif other == plate:
                result["feedback"][index] += farads
            elif other in bank:
                result["bank"][index] += farads
            else:
                result["parasitic"][index] += farads
                result["clock_charge"][index] += farads * clock_steps.get(other, 0.0)
    needed = ["sampling", "feedback"] + (["bank"] if all(len(side) > 3 for side in sides) else [])
    for key in needed:
        if min(result[key]) <= 0:
            raise MeasureError(f"netlist: no {key} capacitor found on {grounds}")
    return result


# BLOCK RECORDS

def transfer_fit(path, fit_range, label):
    """Polynomial of the OTA input needed for each differential output, from a DC sweep."""
    record = measure.load_record(path)
    vid = record["v(id)"]
    output = record["v(outp)"] - record["v(outn)"]
    if not (output.min() < -fit_range and output.max() > fit_range):
        raise MeasureError(f"{label}: the sweep reaches {output.min():.3f} to {output.max():.3f} V, not +/-{fit_range} V")
    chosen = np.abs(output) <= fit_range
    if np.count_nonzero(chosen) < 4 * TRANSFER_DEGREE:
        raise MeasureError(f"{label}: only {np.count_nonzero(chosen)} sweep points within +/-{fit_range} V")
    coefficients = np.polynomial.polynomial.polyfit(output[chosen], vid[chosen], TRANSFER_DEGREE)
    residual = vid[chosen] - np.polynomial.polynomial.polyval(output[chosen], coefficients)
    return [float(c) for c in coefficients], float(np.max(np.abs(residual)))


def hold_level(path):
    record = measure.load_record(path)
    output = record["v(outp)"] - record["v(outn)"]
    return float(np.interp(0.0, output, record["v(xcds.cmc)"]))


def at(record, name, instants):
    return measure.sample(record["time"], record[name], np.asarray(instants))


def settling_tau(record, start, end, final, label):
    """Time constant of the approach to final, fitted on the part where it is between 50% and 0.1% of the step."""
    chosen = (record["time"] >= start) & (record["time"] <= end)
    time = record["time"][chosen]
    output = record["outp"][chosen] - record["outn"][chosen]
    error = np.abs(output - final)
    step = error[0]
    window = (error < 0.5 * step) & (error > 1e-3 * step)
    first = np.argmax(window)
    last = first + np.argmin(window[first:]) if not window[first:].all() else len(window)
    if last - first < 8:
        raise MeasureError(f"{label}: too few points to fit the settling ({last - first})")
    slope, _ = np.polyfit(time[first:last], np.log(error[first:last]), 1)
    if slope >= 0:
        raise MeasureError(f"{label}: the output does not settle after the step")
    return -1 / slope


def stage_record(path, columns, freeze_at, reference_at, edge_at, periods, label):
    """Closed-loop gain, output steps at the opening of the autozero, output common mode and settling."""
    record = measure.load_record(path, ["time", "outp", "outn", *columns])
    measure.require_span(record["time"], 5 * PERIOD, path)
    start = np.array(periods) * PERIOD
    sample_at = start + 15 * TICK
    source = record[columns[0]] - record[columns[1]]
    record["source"] = source
    output = record["outp"] - record["outn"]
    record["output"] = output
    steps, taus = [], []
    for index in (0, 1):
        change = at(record, "output", sample_at[index]) - at(record, "output", start[index] + reference_at)
        applied = at(record, "source", sample_at[index]) - at(record, "source", start[index] + reference_at)
        steps.append(change / applied)
        taus.append(settling_tau(record, start[index] + edge_at, sample_at[index],
                                 at(record, "output", sample_at[index]), label))
    all_starts = np.arange(1, 5) * PERIOD
    before = all_starts + freeze_at - 10e-9
    after = all_starts + reference_at
    injection = [float(np.mean(at(record, side, after) - at(record, side, before))) for side in ("outp", "outn")]
    common = float(np.mean((at(record, "outp", sample_at) + at(record, "outn", sample_at)) / 2))
    edge = [(at(record, "outp", instants) + at(record, "outn", instants)) / 2
            for instants in (all_starts + 15 * TICK, after)]
    common_step = float(np.mean(edge[0] - edge[1]))
    inputs = {"reference": [[at(record, columns[k], start[i] + reference_at) for k in (0, 1)] for i in (0, 1)],
              "sample": [[at(record, columns[k], sample_at[i]) for k in (0, 1)] for i in (0, 1)]}
    return {"gain": float(np.mean(steps)), "tau": float(np.mean(taus)), "injection": injection,
            "common": common, "common_step": common_step, "inputs": inputs, "settle": float(15 * TICK - edge_at)}


def noise_density(path, frequency=1e6):
    record = measure.load_record(path, finite=False)
    index = int(np.argmin(np.abs(record["frequency"] - frequency)))
    density = float(record["inoise_spectrum"][index])
    if not math.isfinite(density) or density <= 0:
        raise MeasureError(f"{path}: input noise {density} at {record['frequency'][index]:.0f} Hz")
    return density


# PARAMETERS

def make_stage(capacitance, transfer, record, reset_level):
    return model.Stage(sampling=capacitance["sampling"], feedback=capacitance["feedback"], bank=capacitance["bank"],
                       parasitic=list(capacitance["parasitic"]), bridge=capacitance["bridge"],
                       clock_charge=capacitance["clock_charge"], transfer=transfer,
                       output_common=record["common"], common_step=record["common_step"], reset_level=reset_level,
                       injection=[-c * step for c, step in zip(capacitance["feedback"], record["injection"])],
                       tau=record["tau"], noise_density=0.0, bandwidth=0.0)


def closed_loop(stage, record):
    """The stage's gain in the model over the same inputs and instants as its block run."""
    gains = []
    for index in (0, 1):
        reference = record["inputs"]["reference"][index]
        final_inputs = record["inputs"]["sample"][index]
        charge = model.freeze(stage, reference)
        before = model.amplify(stage, charge, reference, clock=False)
        final = model.amplify(stage, charge, final_inputs)
        change = (final[0] - final[1]) - (before[0] - before[1])
        change *= 1 - model.settled_fraction(stage.tau, record["settle"])
        gains.append(change / ((final_inputs[0] - final_inputs[1]) - (reference[0] - reference[1])))
    return float(np.mean(gains))


def fit_device_capacitance(stage, record, label):
    """Capacitance that the OTA's devices add between each virtual ground and the output side.

    The netlist gives every drawn capacitor but not the gate-drain overlap of the input pair,
    whose drain follows the output through the next gain stage. It acts as a little more Cf, and
    it is the one parameter fitted to the block run's closed-loop gain.
    """
    drawn = list(stage.feedback)

    def error(extra):
        stage.feedback = [c + extra for c in drawn]
        return abs(closed_loop(stage, record)) - abs(record["gain"])

    low, high = -0.05 * min(drawn), 0.05 * min(drawn)
    if error(low) * error(high) > 0:
        raise MeasureError(f"{label}: no device capacitance from {low:.3g} to {high:.3g} F gives the "
                           f"block's closed-loop gain of {record['gain']:.5f}")
    extra = brentq(error, low, high, xtol=1e-20)
    stage.feedback = [c + extra for c in drawn]
    return extra


def finish_stage(stage, input_density):
    """OTA input noise and unity-gain bandwidth from the stage's feedback factor."""
    total = [stage.sampling[s] + stage.feedback[s] + stage.bank[s] + stage.parasitic[s] + 2 * stage.bridge
             for s in (0, 1)]
    beta = model.feedback_factor(stage)
    stage.noise_density = input_density * float(np.mean([stage.sampling[s] / total[s] for s in (0, 1)]))
    stage.bandwidth = 1 / (2 * math.pi * beta * stage.tau)
    return beta


def parameters():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    cells = read_netlist(environment("SIGNOFF_NETLIST"))
    for cell in ("alfos_cds", "alfos_gain5", "alfos_bias", "alfos_spin"):
        if cell not in cells:
            raise MeasureError(f"netlist: no subcircuit {cell}")
    units = unit_capacitances(cells)
    cds_caps = stage_capacitors(capacitors(cells["alfos_cds"], units),
                                [("vgn", "inp", "outp"), ("vgp", "inn", "outn")],
                                {"p1": -vdd, "p1b": vdd, "p2": vdd, "p2b": -vdd})
    gain5_caps = stage_capacitors(capacitors(cells["alfos_gain5"], units),
                                  [("groundn", "inp", "platep", "rangep"), ("groundp", "inn", "platen", "rangen")], {})

    block_deck("bias", ["bias.txt", "ron_p.txt", "ron_n.txt"])
    bias = {name: benches.read_scalar("bias.txt", name) for name in ("iplate", "plate_common", "vcm2")}
    switches = benches.read_scalar("ron_p.txt", "ron_p") + benches.read_scalar("ron_n.txt", "ron_n")

    block_deck("cds_open_loop", ["cds_open_loop.txt"])
    cds_transfer, cds_residual = transfer_fit(os.path.join(folder, "cds_open_loop.txt"), CDS_FIT_RANGE, "cds_open_loop")
    # The CMFB hold node has no DC path, so the transient starts it where the DC run settled.
    hold = hold_level(os.path.join(folder, "cds_open_loop.txt"))
    block_deck("cds_transient", ["cds_transient.txt"], [f".ic v(xcds.cmc)={hold:.6f}"])
    cds_record = stage_record(os.path.join(folder, "cds_transient.txt"), ["platep", "platen"],
                              6 * TICK, 7 * TICK, 8 * TICK + GAP, (2, 3), "cds_transient")
    block_deck("cds_noise", ["cds_noise.txt"])
    cds_density = noise_density(os.path.join(folder, "cds_noise.txt"))

    block_deck("gain5_open_loop", ["gain5_open_loop.txt"])
    gain5_transfer, gain5_residual = transfer_fit(os.path.join(folder, "gain5_open_loop.txt"),
                                                  GAIN5_FIT_RANGE, "gain5_open_loop")
    block_deck("gain5_transient", ["gain5_transient.txt"])
    gain5_record = stage_record(os.path.join(folder, "gain5_transient.txt"), ["sourcep", "sourcen"],
                                7 * TICK, 8 * TICK, 8 * TICK + GAP, (2, 3), "gain5_transient")
    block_deck("gain5_noise", ["gain5_noise.txt"])
    gain5_density = noise_density(os.path.join(folder, "gain5_noise.txt"))

    for label, record, reference in (("cds_transient", cds_record, 0.4 * vdd), ("gain5_transient", gain5_record, 0.5 * vdd)):
        if abs(record["common"] - reference) > benches.CM_TOLERANCE:
            raise MeasureError(f"{label}: output common mode {record['common']:.3f} V against {reference:.3f} V, "
                               "so the block run is not the running stage")

    cds = make_stage(cds_caps, cds_transfer, cds_record, math.nan)
    gain5 = make_stage(gain5_caps, gain5_transfer, gain5_record, bias["vcm2"])
    cds_device = fit_device_capacitance(cds, cds_record, "cds_transient")
    gain5_device = fit_device_capacitance(gain5, gain5_record, "gain5_transient")
    cds_beta = finish_stage(cds, cds_density)
    gain5_beta = finish_stage(gain5, gain5_density)
    plate = model.Plate(sensitivity=0.082, resistance=7.5e3, current=bias["iplate"],
                        common_mode=bias["plate_common"], source_resistance=7.5e3 + switches)
    result = model.Parameters(corner=environment("SIGNOFF_CORNER"), temperature=temperature,
                              plate=plate, cds=cds, gain5=gain5)

    print("model parameters from the block runs:")
    print(f"  MIM units: {', '.join(f'{w:g} x {l:g} um: {1e15 * c:.2f} fF' for (w, l, _), c in units.items())}")
    print(f"  plate: {1e6 * plate.current:.2f} uA, common mode {plate.common_mode:.4f} V, sense switches {switches:.1f} Ohm")
    for name, stage, device, beta, residual, record in (
            ("cds", cds, cds_device, cds_beta, cds_residual, cds_record),
            ("gain5", gain5, gain5_device, gain5_beta, gain5_residual, gain5_record)):
        print(f"  {name}: Cs {fmt(stage.sampling)} fF, Cf {fmt(stage.feedback)} fF with {1e15 * device:.3f} fF of devices, "
              f"bank {fmt(stage.bank)} fF, parasitic {fmt(stage.parasitic)} fF, bridge {1e15 * stage.bridge:.2f} fF")
        print(f"  {name}: block closed-loop gain {record['gain']:.5f}, feedback factor {beta:.4f}, "
              f"open-loop gain {1 / stage.transfer[1]:.0f}, input offset {1e6 * stage.transfer[0]:.2f} uV, "
              f"fit residual {1e9 * residual:.1f} nV")
        print(f"  {name}: transfer c0..c{TRANSFER_DEGREE} = {', '.join(f'{c:.4e}' for c in stage.transfer)}")
        print(f"  {name}: tau {1e9 * stage.tau:.1f} ns, unity-gain bandwidth {1e-6 * stage.bandwidth:.2f} MHz, "
              f"output common mode {stage.output_common:.4f} V ({1e3 * stage.common_step:+.2f} mV across the spin edge), "
              f"injection {fmt(stage.injection, 1e15)} fC, "
              f"clock charge {fmt(stage.clock_charge, 1e15)} fC, OTA noise {1e9 * stage.noise_density:.2f} nV/rtHz")
    return result


def fmt(pair, scale=1e15):
    return " / ".join(f"{scale * c:.2f}" for c in pair)


# TRANSISTOR GAIN

GAIN_PERIODS = ((5, 6), (8, 9))         # the periods that benches.gain_figures reads for each sign
REFERENCE_LEAD = 7.5 * TICK            # from the gain-5 reference, mid tick 7, to the sample
GAIN_COLUMNS = ["time", "outp", "outn", "sample", "vh", "xtop.cdsp", "xtop.cdsn"]


def start_gain(range_mode):
    """Starts benches/gain.sp on transistors at the same corner, also writing the CDS outputs."""
    name = "range_gain" if range_mode else "gain"
    cells = set(read_netlist(environment("SIGNOFF_NETLIST")))
    lines = expand(os.path.join(ROOT, "benches", "gain.sp"), cells)
    edits = {r"\.param\s+range_mode\s*=\s*0": f".param range_mode = {int(range_mode)}",
             r"save outp outn sample vh": "save outp outn sample vh xtop.cdsp xtop.cdsn",
             r"wrdata gain\.txt outp outn sample vh": f"wrdata {name}.txt outp outn sample vh xtop.cdsp xtop.cdsn"}
    for pattern, replacement in edits.items():
        hits = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
        if len(hits) != 1:
            raise MeasureError(f"benches/gain.sp: {len(hits)} lines read '{pattern}', where the bench edits one")
        lines[hits[0]] = replacement
    return start_deck(name, lines, [f"{name}.txt"])


def transistor_gain(started):
    """Gain for each sign as the gain bench reads it, and the CDS output common mode at the same readings.

    The common mode comes as (before the spin edge, at the sample), each a pair for the two signs.
    It is only printed beside the block run's step, which the model takes.
    """
    name = started[0]
    folder = finish_deck(started)
    record = measure.load_record(os.path.join(folder, f"{name}.txt"), GAIN_COLUMNS)
    gains = benches.gain_figures(record)
    found = benches.samples_by_period(record, [period for pair in GAIN_PERIODS for period in pair])
    common = (record["xtop.cdsp"] + record["xtop.cdsn"]) / 2
    before, after = [], []
    for periods, figure in zip(GAIN_PERIODS, gains):
        ratios = [found[period][1] / (benches.hall_reference(record, found[period][0]) / benches.CHAIN_GAIN)
                  for period in periods]
        if abs(float(np.mean(ratios)) - figure) > 1e-9 * abs(figure):
            raise MeasureError(f"{name}: the gain bench no longer reads periods {periods}")
        instants = np.array([found[period][0] for period in periods])
        before.append(float(np.mean(measure.sample(record["time"], common, instants - REFERENCE_LEAD))))
        after.append(float(np.mean(measure.sample(record["time"], common, instants))))
    return np.array(gains), (np.array(before), np.array(after))


def main():
    started = []
    try:
        # Both transistor gain decks run beside the block decks, which they don't need.
        started.append(start_gain(range_mode=False))
        started.append(start_gain(range_mode=True))
        chosen = parameters()
        path = os.path.join(environment("SIGNOFF_DIR"), "parameters.json")
        model.save_parameters(chosen, path)
        print(f"every parameter as used, also in {path}:")
        print(open(path).read())
        figures = model.report(chosen)
        transistors, common = transistor_gain(started[0])
        range_transistors, range_common = transistor_gain(started[1])
        modelled = model.gain(chosen)
        range_modelled = model.gain(chosen, range_mode=True)
    except (MeasureError, model.ModelError) as error:
        measure.fail(str(error))
    finally:
        stop_decks(started)
    print("CDS output common mode at the sample less that at the gain-5 reference: "
          f"{1e3 * chosen.cds.common_step:+.2f} mV in the block run, "
          + ", ".join(f"{1e3 * (after[0] - before[0]):+.2f} / {1e3 * (after[1] - before[1]):+.2f} mV in the {label} "
                      "(+ / - full scale)"
                      for label, (before, after) in (("gain run", common), ("range-mode gain run", range_common))))
    print("\n".join(figures))
    print(f"transistor_gain_vv = {float(np.mean(transistors)):.4f}")
    print(f"gain_error_pct = {measure.worst(100 * (modelled - transistors) / transistors):.4f}")
    print(f"transistor_range_gain_vv = {float(np.mean(range_transistors)):.4f}")
    print(f"range_gain_error_pct = {measure.worst(100 * (range_modelled - range_transistors) / range_transistors):.4f}")
    deficit_model = 100 - float(np.mean(modelled))
    deficit_transistors = 100 - float(np.mean(transistors))
    print(f"deficit_model_vv = {deficit_model:.4f}")
    print(f"deficit_transistor_vv = {deficit_transistors:.4f}")
    print(f"deficit_ratio = {deficit_model / deficit_transistors:.4f}")


if __name__ == "__main__":
    main()
