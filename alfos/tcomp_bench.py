"""Command bench `tcomp`: `python3 -m alfos.tcomp_bench`, run by signoff at each corner.

It trims the compensation on transistors at 27 C and 125 C and checks it at -40 C, keeping the
corner's process, supply and resistor models but not its temperature.
"""

import math
import os
import re
import shutil
import subprocess

import numpy as np

from alfos import benches, measure, tcomp
from alfos.measure import PERIOD, MeasureError
from alfos.model_bench import ROOT, environment, expand, finish_deck, read_netlist, start_deck, stop_decks

# RUNS
TRIM_TEMPERATURES = (27, 125)
CHECK_TEMPERATURE = -40

# The sequencer's first strobe falls in period 4, and a sample in the period that the field turns
# in is settled (0.01% from the next at tt). Each sign is read in two periods, as in the gain
# deck, so the run stops at 40.2 us against the gain deck's 50.2 us. At tt the compensated error
# came out the same as at the full length (-0.0109%).
POSITIVE_PERIODS = (4, 5)
NEGATIVE_PERIODS = (6, 7)
FLIP_TIME = 6 * PERIOD
STOP_TIME = 8 * PERIOD + 0.2e-6
SETTLED_SPREAD = 2e-3           # largest gain difference between the two periods of a sign

# PLATE
PLATE_TC1 = 1.483e-3
PLATE_TC2 = 7.824e-6
PLATE_ALPHA = 1e-3
# The kit's n-well sheet resistance (sw_rnw of parameters_res_*.spice), in Ohm per square.
NWELL_SHEET = {"typ": 1700, "high": 2160, "low": 1240}

# CONVERTER
# An ideal 16-bit converter over +/-1.25 V is a bench element, standing in for the chip's own.
CONVERTER_BITS = 16
CONVERTER_SPAN = 1.25
CONVERTER_LSB = 2 * CONVERTER_SPAN / 2 ** CONVERTER_BITS

# TRIM
CHAIN_CURVATURE = 0.0           # added to G2, the chain's own curvature is near zero in the model

COLUMNS = ["time", "outp", "outn", "sample", "vh", "tsense_p", "tsense_n"]


# DECKS

def nwell_sheet():
    corner = environment("SIGNOFF_RES").lower()
    if corner not in NWELL_SHEET:
        raise MeasureError(f"SIGNOFF_RES = {corner} names no n-well sheet resistance")
    return NWELL_SHEET[corner]


def run_name(temperature):
    return f"trim_{'m' if temperature < 0 else ''}{abs(temperature)}c"


def edit(lines, pattern, replacement):
    hits = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
    if len(hits) != 1:
        raise MeasureError(f"benches/gain.sp: {len(hits)} lines read '{pattern}', where the bench edits one")
    lines[hits[0]] = replacement


def start_run(temperature, nwell, cells):
    name = run_name(temperature)
    lines = expand(os.path.join(ROOT, "benches", "gain.sp"), cells)
    lines[0] = f"ALFOS trim run at {temperature} C, gain deck with the plate's temperature coefficients and the sensor"
    edit(lines, r"xplate c1 c2 c3 c4 field_plate ofs vh alfos_plate",
         f"xplate c1 c2 c3 c4 field_plate ofs vh alfos_plate nwell={nwell} tc1={PLATE_TC1} tc2={PLATE_TC2} "
         f"alpha={PLATE_ALPHA}")
    edit(lines, r"vfield field 0 pwl\(0 \{field_peak\} 35u \{field_peak\} 35\.1u \{-field_peak\}\)",
         f"vfield field 0 pwl(0 {{field_peak}} {FLIP_TIME:.6g} {{field_peak}} {FLIP_TIME + 0.1e-6:.6g} {{-field_peak}})")
    edit(lines, r"save outp outn sample vh", "save outp outn sample vh tsense_p tsense_n")
    edit(lines, r"tran 20n 50\.2u", f"option temp = {temperature}\ntran 20n {STOP_TIME:.6g}")
    edit(lines, r"wrdata gain\.txt outp outn sample vh", f"wrdata {name}.txt outp outn sample vh tsense_p tsense_n")

    sensor = ["* TEMPERATURE SENSOR",
              "itemp tsense_bias 0 10u",
              "xtemp vdd 0 tsense_bias tsense_p tsense_n alfos_temp",
              "ctempp tsense_p 0 2p",
              "ctempn tsense_n 0 2p"]
    control = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    return start_deck(name, lines[:control] + sensor + lines[control:], [f"{name}.txt"])


# CONVERTER

def convert(volts, label):
    volts = np.asarray(volts, dtype=float)
    if np.any(volts < -CONVERTER_SPAN) or np.any(volts >= CONVERTER_SPAN - CONVERTER_LSB / 2):
        raise MeasureError(f"{label}: {volts.min():.4f} to {volts.max():.4f} V is outside the converter's "
                           f"+/-{CONVERTER_SPAN} V")
    return np.floor(volts / CONVERTER_LSB + 0.5).astype(np.int64)


# READINGS

def read_run(started, temperature):
    name = started[0]
    folder = finish_deck(started)
    path = os.path.join(folder, f"{name}.txt")
    record = measure.load_record(path, COLUMNS)
    measure.require_span(record["time"], STOP_TIME, path)
    periods = POSITIVE_PERIODS + NEGATIVE_PERIODS
    found = benches.samples_by_period(record, periods)
    instants, outputs = benches.series(found, periods)

    gains = np.array([found[period][1] / (benches.hall_reference(record, found[period][0]) / benches.CHAIN_GAIN)
                      for period in periods])
    for pair in (gains[:2], gains[2:]):
        if abs(pair[1] - pair[0]) > SETTLED_SPREAD * abs(pair[1]):
            raise MeasureError(f"{name}: gains {pair[0]:.4f} and {pair[1]:.4f} V/V of one sign differ, "
                               "so the chain has not settled")
    sensor = measure.sample(record["time"], record["tsense_p"] - record["tsense_n"], instants)
    return {"name": name, "temperature": temperature, "hall": convert(outputs, f"{name} chain output"),
            "temperature_codes": convert(sensor, f"{name} sensor output"), "sensor_volts": sensor,
            "gains": gains, "hall_volts": outputs}


def sensitivity(codes):
    """Codes per 50 mT, from the +50 mT and -50 mT readings."""
    count = len(POSITIVE_PERIODS)
    return (float(np.mean(codes[:count])) - float(np.mean(codes[count:]))) / 2


# TRIM

def trim(reference, hot):
    """G0, G1 and G2 codes and T0, with G2 = G1^2 / G0, so that the 27 C run reads its own sensitivity."""
    t0 = int(round(float(np.mean(reference["temperature_codes"]))))
    delta = float(np.mean(hot["temperature_codes"])) - t0
    if delta <= 0:
        raise MeasureError(f"the sensor reads {delta:.1f} codes from 27 C to 125 C, so it does not rise with temperature")
    g0 = 1.0
    ratio = sensitivity(reference["hall"]) / sensitivity(hot["hall"])
    # G0 + G1 d + (G1^2 / G0) d^2 = ratio, taken as a quadratic in u = G1 d / G0.
    discriminant = 4 * ratio / g0 - 3
    if discriminant < 0:
        raise MeasureError(f"no G1 reaches the gain ratio {ratio:.5f} with G2 = G1^2 / G0")
    g1 = (-1 + math.sqrt(discriminant)) / 2 * g0 / delta
    g2 = g1 ** 2 / g0 + CHAIN_CURVATURE
    codes = (tcomp.quantise(g0, tcomp.G0_FRACTION, "g0"), tcomp.quantise(g1, tcomp.G1_FRACTION, "g1"),
             tcomp.quantise(g2, tcomp.G2_FRACTION, "g2"))
    return (*codes, t0), delta


# RTL

def run_rtl(rows):
    """y of rtl/alfos_tcomp.sv in Icarus for each (x, t, g0, g1, g2, t0)."""
    folder = environment("SIGNOFF_DIR")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH, so the RTL can't be run")
    program = os.path.join(folder, "alfos_tcomp_codes_tb.vvp")
    codes = os.path.join(folder, "tcomp_codes.txt")
    results = os.path.join(folder, "tcomp_results.txt")
    with open(codes, "w") as handle:
        handle.write("# x t g0 g1 g2 t0\n")
        for row in rows:
            handle.write(" ".join(str(int(value)) for value in row) + "\n")
    if os.path.exists(results):
        os.remove(results)

    steps = [["iverilog", "-g2012", "-Wall", "-o", program, os.path.join(ROOT, "rtl", "alfos_tcomp.sv"),
              os.path.join(ROOT, "rtl", "tb", "alfos_tcomp_codes_tb.sv")],
             ["vvp", "-n", program, f"+codes={codes}", f"+results={results}"]]
    for command in steps:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        output = done.stdout + done.stderr
        with open(os.path.join(folder, "tcomp_rtl.log"), "a") as log:
            log.write("$ " + " ".join(command) + "\n" + output)
        if done.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
            raise MeasureError(f"{command[0]} failed (exit {done.returncode}): {output.strip()[:300]}")

    if not os.path.exists(results):
        raise MeasureError("the RTL testbench wrote no results")
    values = [line.strip() for line in open(results) if line.strip()]
    if len(values) != len(rows) or not all(re.fullmatch(r"-?\d+", value) for value in values):
        raise MeasureError(f"the RTL testbench gave {len(values)} results for {len(rows)} rows")
    return np.array([int(value) for value in values], dtype=np.int64)


# REPORT

def describe(run):
    gains = ", ".join(f"{gain:.4f}" for gain in run["gains"])
    print(f"{run['name']} ({run['temperature']} C): chain gain per period {gains} V/V, "
          f"Hall codes {' '.join(str(code) for code in run['hall'])}, "
          f"sensor {1e3 * float(np.mean(run['sensor_volts'])):.3f} mV, "
          f"temperature codes {' '.join(str(code) for code in run['temperature_codes'])}, "
          f"sensitivity {sensitivity(run['hall']):.2f} codes per 50 mT")


def main():
    started = []
    try:
        nwell = nwell_sheet()
        cells = set(read_netlist(environment("SIGNOFF_NETLIST")))
        for cell in ("alfos_temp", "alfos_cds", "alfos_gain5"):
            if cell not in cells:
                raise MeasureError(f"$SIGNOFF_NETLIST holds no subcircuit {cell}")
        temperatures = TRIM_TEMPERATURES + (CHECK_TEMPERATURE,)
        started = [start_run(temperature, nwell, cells) for temperature in temperatures]
        runs = {temperature: read_run(run, temperature) for run, temperature in zip(started, temperatures)}

        reference, hot, cold = (runs[temperature] for temperature in temperatures)
        (g0, g1, g2, t0), delta = trim(reference, hot)

        rows = [(x, t, g0, g1, g2, t0) for run in (cold, reference, hot)
                for x, t in zip(run["hall"], run["temperature_codes"])]
        modelled = np.array([int(tcomp.compensate(*(int(value) for value in row))) for row in rows], dtype=np.int64)
        simulated = run_rtl(rows)
        if not np.array_equal(modelled, simulated):
            wrong = [f"{row}: RTL {rtl}, model {model}" for row, rtl, model in zip(rows, simulated, modelled) if rtl != model]
            raise MeasureError(f"RTL and alfos.tcomp differ on {len(wrong)} of {len(rows)} rows: {'; '.join(wrong[:3])}")
    except (MeasureError, tcomp.TcompError) as error:
        measure.fail(str(error))
    finally:
        stop_decks(started)

    count = len(POSITIVE_PERIODS) + len(NEGATIVE_PERIODS)
    compensated = {run["temperature"]: modelled[index * count:(index + 1) * count]
                   for index, run in enumerate((cold, reference, hot))}
    target = sensitivity(reference["hall"])

    print(f"corner {environment('SIGNOFF_CORNER')}: n-well {nwell} Ohm per square, plate tc1 {PLATE_TC1}, "
          f"tc2 {PLATE_TC2}, alpha {PLATE_ALPHA}, transient {1e6 * STOP_TIME:.1f} us with the field turned at "
          f"{1e6 * FLIP_TIME:.1f} us, converter LSB {1e6 * CONVERTER_LSB:.2f} uV")
    for run in (reference, hot, cold):
        describe(run)
    print(f"trim: G0 {g0} G1 {g1} G2 {g2} T0 {t0} (codes), {delta:.2f} temperature codes from 27 C to 125 C")
    print(f"RTL and alfos.tcomp agree on all {len(rows)} rows")
    for temperature in TRIM_TEMPERATURES:
        print(f"compensated sensitivity at {temperature} C: {sensitivity(compensated[temperature]):.2f} codes "
              f"against the target of {target:.2f}")
    print(f"g0_code = {g0}")
    print(f"g1_code = {g1}")
    print(f"g2_code = {g2}")
    print(f"t0_code = {t0}")
    print(f"t_hot_code = {float(np.mean(hot['temperature_codes'])):.2f}")
    print(f"t_cold_code = {float(np.mean(cold['temperature_codes'])):.2f}")
    print(f"raw_drift_pct = {100 * (sensitivity(cold['hall']) / target - 1):.4f}")
    print(f"compensated_error_pct = {100 * (sensitivity(compensated[CHECK_TEMPERATURE]) / target - 1):.4f}")


if __name__ == "__main__":
    main()
