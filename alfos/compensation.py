"""Model of the temperature compensation: `python3 -m alfos.compensation MODEL_RUNS SENSOR_RUNS PNG`.

MODEL_RUNS holds the model bench's run folders at several temperatures (parameters.json from its
block runs at each), SENSOR_RUNS the sensor bench's run folders at the same temperatures. For each
plate alpha the model puts the plate's temperature coefficients on its plate, converts the chain's
output at +50 and -50 mT and the sensor's output with the trim bench's converter, trims at 27 C and
125 C with the trim bench's procedure, and reads the sensitivity at every temperature before and
after the compensation block's arithmetic (alfos.tcomp, bit-exact to the RTL).
"""

import glob
import os
import re
import sys
from dataclasses import replace

import numpy as np

from alfos import model, tcomp
from alfos.measure import MeasureError
from alfos.tcomp_bench import (CHECK_TEMPERATURE, PLATE_TC1, PLATE_TC2, TRIM_TEMPERATURES, convert,
                               sensitivity, trim)

ALPHAS = (0.0, 0.5e-3, 1e-3)                   # change of the current-related sensitivity (1/K)
TEMPERATURES = (-40, 0, 27, 85, 125)
REFERENCE, HOT = TRIM_TEMPERATURES
FIELDS = (model.FULL_SCALE_FIELD,) * 2 + (-model.FULL_SCALE_FIELD,) * 2   # as the trim bench reads them


class CompensationError(Exception):
    """A trim input that is missing or can't be read."""


# PLATE OVER TEMPERATURE

def plate_at(parameters, alpha, nwell=1700.0, tc1=PLATE_TC1, tc2=PLATE_TC2):
    """The block runs' plate with the n-well's coefficients and alpha, about 27 C.

    The block runs hold the plate current into 7.5 kOhm at their temperature. The current-related
    sensitivity S_I = S_V R follows 1 + alpha dT; the arms follow the n-well, which moves only the
    plate's voltage, since the source holds its current within 0.05% into the hottest plate
    (recorded sweeps, plate over temperature). Noise is not read here.
    """
    dt = parameters.temperature - 27
    plate = parameters.plate
    resistance = plate.resistance * nwell / 1700 * (1 + tc1 * dt + tc2 * dt ** 2)
    current_sensitivity = plate.sensitivity * plate.resistance * (1 + alpha * dt)
    return replace(parameters, plate=replace(plate, resistance=resistance,
                                             sensitivity=current_sensitivity / resistance))


# TRIM INPUTS

def read_parameters(folder):
    """Model parameters of each temperature, from parameters.json in the model bench's run folders."""
    paths = sorted(glob.glob(os.path.join(folder, "*", "parameters.json")))
    if not paths:
        raise CompensationError(f"{folder}: no run folder with a parameters.json")
    found = {}
    for path in paths:
        try:
            parameters = model.load_parameters(path)
        except model.ModelError as error:
            raise CompensationError(str(error)) from None
        found[parameters.temperature] = parameters
    return pick(found, folder, "model parameters")


def read_sensor(folder):
    """Sensor output (V) at each temperature, from the sensor bench's run folders (.temp of run.sp, vt_mv of run.log)."""
    runs = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(folder, "*", "run.sp")))
    if not runs:
        raise CompensationError(f"{folder}: no run folder with a run.sp")
    found = {}
    for run in runs:
        temperature = one_number(os.path.join(run, "run.sp"), r"\.temp\s+(\S+)")
        found[temperature] = 1e-3 * one_number(os.path.join(run, "run.log"), r"vt_mv\s*=\s*(\S+)")
    return pick(found, folder, "sensor output")


def one_number(path, pattern):
    try:
        with open(path) as handle:
            values = [match.group(1) for line in handle if (match := re.fullmatch(pattern, line.strip()))]
    except OSError as error:
        raise CompensationError(f"{path}: can't read it ({error.strerror})") from None
    if len(values) != 1:
        raise CompensationError(f"{path}: {len(values)} lines match '{pattern}', where one is needed")
    try:
        value = float(values[0])
    except ValueError:
        raise CompensationError(f"{path}: '{values[0]}' is not a number") from None
    if not np.isfinite(value):
        raise CompensationError(f"{path}: '{values[0]}' is not a finite number")
    return value


def pick(found, folder, what):
    missing = [temperature for temperature in TEMPERATURES if temperature not in found]
    if missing:
        raise CompensationError(f"{folder}: no {what} at {', '.join(f'{t} C' for t in missing)}")
    return {temperature: found[temperature] for temperature in TEMPERATURES}


# COMPENSATION

def readings(parameters, sensor, alpha):
    """Chain output at +/-50 mT (V, in the trim bench's order) and sensor output (V) at each temperature."""
    return {temperature: (model.chain(plate_at(parameters[temperature], alpha), FIELDS, model.PLATE_OFFSET),
                          sensor[temperature]) for temperature in TEMPERATURES}


def compensation(reads):
    """Trim at 27 C and 125 C, then the sensitivity at each temperature against 27 C before and after (%)."""
    runs = {temperature: {"hall": convert(outputs, f"chain output at {temperature} C"),
                          "temperature_codes": convert(np.full(len(FIELDS), volts), f"sensor output at {temperature} C")}
            for temperature, (outputs, volts) in reads.items()}
    (g0, g1, g2, t0), _ = trim(runs[REFERENCE], runs[HOT])
    target = sensitivity(runs[REFERENCE]["hall"])
    before, after = {}, {}
    for temperature, run in runs.items():
        compensated = tcomp.compensate(run["hall"], run["temperature_codes"], g0, g1, g2, t0)
        before[temperature] = 100 * (sensitivity(run["hall"]) / target - 1)
        after[temperature] = 100 * (sensitivity(compensated) / target - 1)
    return (g0, g1, g2, t0), before, after


# PLOT

def plot(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (raw, done) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for (alpha, (_, before, after)), colour in zip(results.items(), ("C0", "C1", "C2")):
        label = f"alpha {1e3 * alpha:g}e-3 /K"
        raw.plot(TEMPERATURES, [before[t] for t in TEMPERATURES], "o-", color=colour, label=label)
        done.plot(TEMPERATURES, [after[t] for t in TEMPERATURES], "s-", color=colour, label=label)
    raw.set_title("before compensation", fontsize=9)
    done.set_title("after compensation (row: +/-0.5 %)", fontsize=9)
    for axes in (raw, done):
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("sensitivity against 27 C (%)")
        axes.legend(fontsize=7)
        axes.grid(True)
    figure.suptitle("Model at tt, trimmed at 27 C and 125 C, block runs and the extracted sensor at each temperature",
                    fontsize=9)
    figure.text(0.99, 0.01, "generated by python3 -m alfos.compensation", ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(png)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    model_runs, sensor_runs, png = argv
    try:
        parameters = read_parameters(model_runs)
        sensor = read_sensor(sensor_runs)
        results = {alpha: compensation(readings(parameters, sensor, alpha)) for alpha in ALPHAS}
    except (CompensationError, MeasureError, tcomp.TcompError) as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 1

    print("Sensor output: " + ", ".join(f"{t} C {1e3 * sensor[t]:.3f} mV" for t in TEMPERATURES))
    print("| Alpha | G0 G1 G2 T0 (codes) | " + " | ".join(f"{t} C raw / compensated" for t in TEMPERATURES) + " |")
    for alpha, ((g0, g1, g2, t0), before, after) in results.items():
        cells = " | ".join(f"{before[t]:+.3f} / {after[t]:+.4f} %" for t in TEMPERATURES)
        print(f"| {alpha:g} /K | {g0} {g1} {g2} {t0} | {cells} |")
    worst = max(abs(after[t]) for _, _, after in results.values() for t in TEMPERATURES if t not in TRIM_TEMPERATURES)
    print(f"largest compensated error at {CHECK_TEMPERATURE}, 0 and 85 C: {worst:.4f} %")
    plot(results, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
