"""Post scripts of the chain testbenches: `python3 -m alfos.benches BENCH`.

Each reads the record that its deck wrote in $SIGNOFF_DIR and prints its figures as
`name = value`, in the units of the rows that judge them.
"""

import math
import os
import sys

import numpy as np

from alfos import measure
from alfos.measure import PERIOD, TICK, MeasureError

STROBE_THRESHOLD = 0.9
CHAIN_GAIN = 100.0
RANGE_GAIN = 25.0              # chain gain in the +/-200 mT range
GAIN_RANGE = (0.9, 1.1)        # live-chain check, against the nominal gain
CM_TOLERANCE = 0.2


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def load(name, columns, end):
    path = record_path(name)
    record = measure.load_record(path, ["time", *columns])
    measure.require_span(record["time"], end, path)
    return record


def samples_by_period(record, periods):
    """Differential output samples keyed by period index; fails where one is missing."""
    instants, values = measure.sample_output(record, STROBE_THRESHOLD)
    index = np.floor(instants / PERIOD + 1e-9).astype(int)
    found = dict(zip(index.tolist(), zip(instants.tolist(), values.tolist())))
    missing = [period for period in periods if period not in found]
    if missing:
        raise MeasureError(f"no output sample in periods {missing}")
    return found


def series(found, periods):
    """(instants, values) arrays of the samples of the given periods."""
    instants = np.array([found[period][0] for period in periods])
    values = np.array([found[period][1] for period in periods])
    return instants, values


def hall_reference(record, instant, gain=CHAIN_GAIN):
    """gain x the plate's open-circuit Hall voltage, averaged over the two orientations of a period."""
    both = measure.sample(record["time"], record["vh"], np.array([instant - 8 * TICK, instant]))
    return gain * float(np.mean(both))


def range_levels(record, found, periods):
    """True where the sequencer's range output was high at each period's sample."""
    instants = np.array([found[period][0] for period in periods])
    return measure.sample(record["time"], record["range"], instants) > STROBE_THRESHOLD


def nominal_gain(record, found, periods):
    """Nominal chain gain of a record that keeps one range throughout."""
    levels = range_levels(record, found, periods)
    if levels.any() != levels.all():
        raise MeasureError(f"range changes within periods {periods[0]} to {periods[-1]}")
    return RANGE_GAIN if levels.all() else CHAIN_GAIN


def check_common_mode(record, instant, reference, context=""):
    """Fails when the output common mode at instant lies more than CM_TOLERANCE from the column reference."""
    common = measure.sample(record["time"], (record["outp"] + record["outn"]) / 2, instant)
    level = measure.sample(record["time"], record[reference], instant)
    if abs(common - level) > CM_TOLERANCE:
        raise MeasureError(f"{context}output common mode {common:.3f} V against {reference.upper()} {level:.3f} V")


def live_check(record, found, periods, zero_periods, nominal=CHAIN_GAIN):
    """Gain and output common mode of a +50 mT segment against a zero-field one."""
    gains = []
    for period, zero in zip(periods, zero_periods):
        instant, value = found[period]
        reference = hall_reference(record, instant, 1.0)
        gains.append((value - found[zero][1]) / reference)
        check_common_mode(record, instant, "vcm2", "dead chain: ")
    gain = float(np.mean(gains))
    if not GAIN_RANGE[0] * nominal <= gain <= GAIN_RANGE[1] * nominal:
        raise MeasureError(f"dead chain: +50 mT segment gain {gain:.2f} V/V against {nominal:.0f}")
    print(f"live_gain_vv = {gain:.4f}")
    return gain


# BENCHES

def chain():
    record = load("chain.txt", ["outp", "outn", "sample", "vh"], 95e-6)
    found = samples_by_period(record, range(4, 19))
    errors = []
    for periods in ((6, 7, 8), (11, 12, 13), (16, 17, 18)):
        for period in periods:
            instant, value = found[period]
            errors.append(value - hall_reference(record, instant))
    full_scale = np.mean([hall_reference(record, found[period][0]) for period in (16, 17, 18)])
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale} is not positive, so the field is wrong")
    print(f"error_pct = {100 * abs(measure.worst(errors)) / full_scale:.4f}")


def offset():
    record = load("offset.txt", ["outp", "outn", "sample", "vh", "vcm2", "range"], 70e-6)
    found = samples_by_period(record, range(4, 14))
    gain = live_check(record, found, (12, 13), (9, 10), nominal_gain(record, found, range(4, 14)))
    for periods in ((6, 7), (9, 10)):
        output = np.mean([found[period][1] for period in periods])
        print(f"offset_uv = {1e6 * float(measure.referred(output, gain)):.3f}")


def gain():
    for value in gain_figures(load("gain.txt", ["outp", "outn", "sample", "vh"], 50e-6)):
        print(f"gain_vv = {value:.4f}")


def gain_figures(record):
    """Gain at +50 mT and at -50 mT, each from two periods."""
    measure.require_span(record["time"], 50e-6)
    found = samples_by_period(record, range(4, 10))
    figures = []
    for periods in ((5, 6), (8, 9)):
        ratios = []
        for period in periods:
            instant, value = found[period]
            ratios.append(value / (hall_reference(record, instant) / CHAIN_GAIN))
        figures.append(float(np.mean(ratios)))
    return figures


def psrr():
    record = load("psrr.txt", ["outp", "outn", "sample", "vh", "vcm2"], 135e-6)
    found = samples_by_period(record, range(4, 27))
    gain = live_check(record, found, (25, 26), (22, 23))
    periods = range(4, 24)
    instants, values = series(found, periods)
    amplitude, _, _ = measure.sine_fit(instants, values, 10e3)
    ripple = float(os.environ.get("ALFOS_RIPPLE", "0.05"))
    print(f"psrr_db = {measure.rejection_db(ripple, amplitude / gain):.2f}")


def step():
    record = load("step.txt", ["outp", "outn", "sample", "vh"], 50e-6)
    found = samples_by_period(record, range(4, 10))
    instants, values = series(found, range(4, 10))
    final = float(np.mean(values[-2:]))
    step_time = 5 * PERIOD + 10 * TICK
    periods = measure.settle_periods(instants, values, step_time, final, 0.01 * abs(final))
    print(f"settle_periods = {periods}")


STEADY_PERIODS = (11, 12)      # the last two samples before VDD18 falls in the start-up run


def startup():
    record = load("startup.txt", ["outp", "outn", "sample", "vh", "xtop.cdsp", "xtop.cdsn"], 115e-6)
    found = samples_by_period(record, range(5, 23))
    full_scale = hall_reference(record, found[12][0])
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale} is not positive, so the field is wrong")
    for first, last, event in ((5, 12, 4.8e-6), (15, 22, 76e-6)):
        periods = range(first, last + 1)
        instants, values = series(found, periods)
        final = float(np.mean(values[-2:]))
        if abs(final - full_scale) > 0.05 * full_scale:
            raise MeasureError(f"settled output {final:.4f} V is not near 100 x V_H = {full_scale:.4f} V")
        count = measure.settle_periods(instants, values, event, final, 0.01 * full_scale)
        print(f"settle_periods = {count}")

    # CDS output common mode at the first strobe after reset against its settled level
    common = (record["xtop.cdsp"] + record["xtop.cdsn"]) / 2
    first = found[min(found)][0]
    steady = np.mean(measure.sample(record["time"], common, series(found, STEADY_PERIODS)[0]))
    distance = abs(measure.sample(record["time"], common, first) - steady)
    print(f"cm_distance_mv = {1e3 * float(distance):.3f}")


def rail18():
    record = load("rail18.txt", ["outp", "outn", "sample", "vh"], 65e-6)
    found = samples_by_period(record, range(4, 13))
    quiet = np.mean([found[period][1] for period in (6, 7)])
    disturbed = [found[period][1] - quiet for period in (10, 11, 12)]
    response = abs(measure.worst(disturbed)) / CHAIN_GAIN
    print(f"rejection_db = {measure.rejection_db(0.1, response):.2f}")


NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
               ".rd", ".rg", ".rs", "_1overf", "_thermal")


def noise():
    """Plate-referred noise at 100 kHz with the sense switches' channel noise restored.

    The kit's fully-on 5 V NMOS gives undefined or negative channel noise in .noise, which the
    total then leaves out. The sense switches of orientation II, every finger found by its
    terminals, are put back as 4kT Ron each, with Ron read from the same operating point.
    """
    record = measure.load_record(record_path("contributions.txt"), finite=False)
    row = {name: float(values[0]) for name, values in record.items()}
    if abs(row["frequency"] - 100e3) > 1:
        raise MeasureError(f"noise contributions start at {row['frequency']} Hz, not 100 kHz")
    hall = row["inoise_spectrum"] * hall_per_tesla()
    gain = row["onoise_spectrum"] / hall
    devices = {name[len("onoise") + 1:]: value for name, value in row.items()
               if name.startswith("onoise") and name != "onoise_spectrum" and not name.endswith(NOISE_PARTS)}

    print("contributors at 100 kHz, referred to the plate, in nV/rtHz:")
    finite = {name: value for name, value in devices.items() if np.isfinite(value) and value >= 0}
    for name, value in sorted(finite.items(), key=lambda item: -item[1])[:12]:
        print(f"  {name}  {1e9 * value / gain:.3f}")
    for name in sorted(set(devices) - set(finite)):
        print(f"  undefined or negative in .noise: {name}")

    switches = sense_switch_fingers([record_path("run.sp"), record_path("cells.spice")])
    missing = [name for name in switches if name not in devices]
    if missing:
        raise MeasureError(f"no noise contribution of the sense switch finger {missing[0]}")
    resistance = read_scalar("sense_switch.txt", "ron_sense")
    if not 1 < resistance < 10e3:
        raise MeasureError(f"sense switch resistance {resistance} Ohm is not that of a closed switch")
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    restored = math.sqrt(2 * 4 * 1.380649e-23 * kelvin * resistance)
    counted = math.sqrt(sum(finite.get(name, 0.0) ** 2 for name in switches)) / gain
    print(f"sense switches: {1e9 * counted:.3f} nV/rtHz in .noise, {1e9 * restored:.3f} from 4kT Ron with Ron {resistance:.1f} Ohm")
    total = math.sqrt(hall ** 2 - counted ** 2 + restored ** 2)
    print(f"noise_nv = {1e9 * total:.3f}")


# Orientation II's NMOS sense switches join C1 to the CDS input senp and C3 to senn, gate p2.
SENSE_SWITCH_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
SENSE_SWITCH_ENDS = ({"c1", "xtop.senp"}, {"c3", "xtop.senn"})
SENSE_SWITCH_GATE = "xtop.p2"


def sense_switch_fingers(paths):
    """Noise names of every finger of the two sense switches, found by their terminals.

    The deck's netlist is flattened from its top level, so a schematic switch of two fingers and
    an extraction that draws each finger as a device of its own are found alike. Both switches
    must have at least one finger.
    """
    cells, top = {}, []
    for path in paths:
        if not os.path.exists(path):
            raise MeasureError(f"{path}: missing, so the sense switches can't be found")
        read_cells(path, cells, top)
    found = {index: [] for index in range(len(SENSE_SWITCH_ENDS))}
    for name, nodes, cell in flatten(top, cells, "", {}):
        if cell != SENSE_SWITCH_MODEL or len(nodes) != 4 or nodes[1] != SENSE_SWITCH_GATE:
            continue
        for index, ends in enumerate(SENSE_SWITCH_ENDS):
            if {nodes[0], nodes[2]} == ends:
                found[index].append(f"m.{name}.m{SENSE_SWITCH_MODEL}")
    for index, fingers in found.items():
        if not fingers:
            raise MeasureError(f"no {SENSE_SWITCH_MODEL} with gate {SENSE_SWITCH_GATE} between "
                               f"{' and '.join(sorted(SENSE_SWITCH_ENDS[index]))} in the netlist")
    return [finger for fingers in found.values() for finger in fingers]


def read_cells(path, cells, top):
    """Adds each subcircuit's (ports, elements) to cells and the top-level elements to top, case folded."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = []
            cells[words[1]] = ([word for word in words[2:] if "=" not in word], current)
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (top if current is None else current).append(words)


def flatten(elements, cells, prefix, nets):
    """(name, nodes, cell) of every instance that calls no subcircuit of cells, with flat names."""
    for words in elements:
        if not words[0].startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        cell, nodes = fields[-1], [nets.get(node, prefix + node) if node != "0" else "0" for node in fields[:-1]]
        name = prefix + words[0]
        if cell in cells:
            ports, inner = cells[cell]
            yield from flatten(inner, cells, name + ".", dict(zip(ports, nodes)))
        else:
            yield name, nodes, cell


def hall_per_tesla():
    return 615 * read_scalar("plate_current.txt", "iplate")


def read_scalar(name, vector):
    """A scalar that the deck printed to a file as `vector = value`."""
    path = record_path(name)
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    for line in open(path):
        if line.split("=")[0].strip() == vector:
            try:
                return float(line.split("=")[1])
            except ValueError:
                break
    raise MeasureError(f"{path}: no value of {vector}")


def cds_gain():
    """Gain of the CDS stage alone, from a +V_H and a -V_H period, and its output common mode."""
    record = load("cds_gain.txt", ["outp", "outn", "sample", "hall", "vcm1"], 45e-6)
    found = samples_by_period(record, (4, 8))
    hall = [measure.sample(record["time"], record["hall"], found[period][0]) for period in (4, 8)]
    if not hall[0] > 0 > hall[1]:
        raise MeasureError(f"Hall voltage {hall} does not change sign between periods 4 and 8")
    gain = (found[4][1] - found[8][1]) / (hall[0] - hall[1])
    for period in (4, 8):
        check_common_mode(record, found[period][0], "vcm1", f"period {period}: ")
    print(f"gain_vv = {gain:.4f}")
    print(f"offset_uv = {1e6 * (found[4][1] + found[8][1]) / 2 / gain:.3f}")


def gain5_gain():
    """Gain of the gain-5 stage alone in both ranges, from input steps of either sign.

    The stage inverts, so the gain is reported with its sign turned, and a stage wired the
    wrong way round reads negative.
    """
    record = load("gain5_gain.txt", ["outp", "outn", "inp", "inn", "sample", "vcm2"], 60e-6)
    found = samples_by_period(record, (2, 5, 8, 11))
    for name, (first, second) in (("gain_vv", (2, 5)), ("range_gain_vv", (8, 11))):
        inputs = [measure.sample(record["time"], record["inp"] - record["inn"], found[period][0]) for period in (first, second)]
        if not inputs[0] > 0 > inputs[1]:
            raise MeasureError(f"input steps {inputs} do not change sign between periods {first} and {second}")
        for period in (first, second):
            check_common_mode(record, found[period][0], "vcm2", f"period {period}: ")
        gain = -(found[first][1] - found[second][1]) / (inputs[0] - inputs[1])
        print(f"{name} = {gain:.4f}")


# Periods of the range bench; see benches/range.sp.
RANGE_LEVELS = ((range(5, 17), True), (range(17, 27), False), (range(27, 30), True))
RANGE_VALUES = ((7, 8), (10, 11), (13, 14))        # +200, 0 and -200 mT in range mode
RANGE_CHANGES = ((range(16, 20), 81.25e-6, CHAIN_GAIN), (range(26, 30), 131.25e-6, RANGE_GAIN))
OVERRANGE = (range(23, 27), 115e-6, (20, 21, 22))


def settled_count(record, found, periods, event, nominal):
    """Periods from an event until the samples of periods settle within 1% of their final value.

    The final value, the mean of the last two samples, must lie within 5% of nominal x V_H, so
    that a chain that never reached the expected range or field can't settle on a wrong value.
    """
    instants, values = series(found, periods)
    final = float(np.mean(values[-2:]))
    expected = hall_reference(record, instants[-1], nominal)
    if abs(final - expected) > 0.05 * abs(expected):
        raise MeasureError(f"settled output {final:.4f} V is not near {nominal:.0f} x V_H = {expected:.4f} V")
    return measure.settle_periods(instants, values, event, final, 0.01 * abs(final))


def range_mode():
    record = load("range.txt", ["outp", "outn", "sample", "vh", "range"], 150e-6)
    found = samples_by_period(record, range(5, 30))
    for periods, high in RANGE_LEVELS:
        levels = range_levels(record, found, periods)
        if not np.all(levels == high):
            raise MeasureError(f"range is not {'high' if high else 'low'} throughout periods {periods[0]} to {periods[-1]}")

    full_scale = float(np.mean([hall_reference(record, found[period][0], RANGE_GAIN) for period in RANGE_VALUES[0]]))
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale} is not positive, so the field is wrong")
    count = measure.settle_periods(*series(found, range(5, 9)), 4.8e-6,
                                   float(np.mean([found[period][1] for period in RANGE_VALUES[0]])), 0.01 * full_scale)
    print(f"startup_periods = {count}")

    errors = [found[period][1] - hall_reference(record, found[period][0], RANGE_GAIN)
              for periods in RANGE_VALUES for period in periods]
    print(f"error_pct = {100 * abs(measure.worst(errors)) / full_scale:.4f}")
    for periods in (RANGE_VALUES[0], RANGE_VALUES[2]):
        ratios = [found[period][1] / hall_reference(record, found[period][0], 1.0) for period in periods]
        print(f"gain_vv = {float(np.mean(ratios)):.4f}")

    for periods, event, nominal in RANGE_CHANGES:
        print(f"change_periods = {settled_count(record, found, periods, event, nominal)}")

    periods, event, clipped = OVERRANGE
    peak = max(found[period][1] / hall_reference(record, found[period][0], CHAIN_GAIN) for period in clipped)
    print(f"overrange_fraction = {peak:.4f}")
    print(f"overrange_periods = {settled_count(record, found, periods, event, CHAIN_GAIN)}")


BENCHES = {"chain": chain, "offset": offset, "gain": gain, "psrr": psrr, "step": step, "rail18": rail18, "noise": noise, "startup": startup,
           "cds_gain": cds_gain, "range": range_mode, "gain5_gain": gain5_gain}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        measure.fail(f"usage: python3 -m alfos.benches {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main(sys.argv)
