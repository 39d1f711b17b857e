"""Figures from the ngspice records that the ALFOS testbenches write.

Every bench writes one record with `wrdata` (single scale, vector names on the first line).
The functions below read it, take the differential output at each falling edge of the
converter strobe and turn those samples into the figures that the benches print.
"""

import math
import os
import sys

import numpy as np

PERIOD = 5e-6           # spin period, one output sample
TICK = PERIOD / 16      # sequencer clock period


class MeasureError(Exception):
    """A record or a measurement that can't give a figure."""


# RECORDS

def load_record(path, names=None, finite=True):
    """Read a wrdata file and return {name: array} for the columns asked for (all where names is None).

    A value that is not finite fails the record unless finite is False.
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no record (the simulation wrote nothing)")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty record")
    header = lines[0].split()
    names = header if names is None else names
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: record has {len(rows)} data rows")
    data = np.array(rows)
    record = {name: data[:, header.index(name)] for name in names}
    if finite and not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: record holds a value that is not finite")
    return record


def require_span(time, end, path="record"):
    """Fail on a record cut off before the time that the bench ran to."""
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: truncated at {time[-1] * 1e6:.3f} us, expected {end * 1e6:.3f} us")


# SAMPLING

def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def sample(time, signal, instants):
    """Signal at each instant, linearly interpolated."""
    return np.interp(instants, time, signal)


def sample_output(record, threshold):
    """(instants, differential output) at every falling edge of the strobe."""
    instants = falling_edges(record["time"], record["sample"], threshold)
    if len(instants) == 0:
        raise MeasureError("no falling edge of the sample strobe in the record")
    return instants, sample(record["time"], record["outp"] - record["outn"], instants)


def in_window(instants, values, start, stop):
    """Values whose instants lie in [start, stop)."""
    chosen = (instants >= start) & (instants < stop)
    return values[chosen]


# FIGURES

def demodulate(phase_a, phase_b):
    """Hall and offset parts of the two orientations' readings.

    Orientation I reads V_H + V_off and orientation II, with its sense contacts reversed,
    reads -V_H + V_off.
    """
    phase_a = np.asarray(phase_a, dtype=float)
    phase_b = np.asarray(phase_b, dtype=float)
    return (phase_a - phase_b) / 2, (phase_a + phase_b) / 2


def referred(output, gain):
    """Output referred to the plate by the chain gain."""
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError(f"gain {gain} can't refer a figure to the plate")
    return np.asarray(output, dtype=float) / gain


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def sine_fit(time, values, frequency):
    """Three-parameter least-squares fit: (amplitude, phase, mean) of a known frequency."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 4:
        raise MeasureError(f"a sine fit needs 4 points or more, got {time.size}")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), mean


def rejection_db(disturbance, response):
    """Ratio of a disturbance to its plate-referred response, in dB."""
    if response <= 0:
        raise MeasureError(f"response amplitude {response} gives no rejection figure")
    return 20 * math.log10(disturbance / response)


def settle_periods(instants, values, step_time, final, tolerance, origin=0.0, period=PERIOD):
    """Periods from the one holding step_time until every later sample lies within tolerance of final.

    Periods are counted from the start of the period in which the step begins, and the
    count runs to the end of the period of the first sample from which all samples stay
    settled. Periods start at origin, the start of tick 0. A CDS readout with no memory gives 2
    for a step at tick 10, because the sample of that period subtracts a reading taken before
    the step from one taken after it.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    after = instants > step_time
    if not np.any(after):
        raise MeasureError("no sample after the step")
    later_instants, later_values = instants[after], values[after]
    outside = np.abs(later_values - final) > tolerance
    if outside[-1]:
        raise MeasureError("the last sample is not settled, so the record is too short to count periods")
    first_settled = np.nonzero(outside)[0][-1] + 1 if np.any(outside) else 0
    start = math.floor((step_time - origin) / period + 1e-9)
    end = math.floor((later_instants[first_settled] - origin) / period + 1e-9)
    return end - start + 1


def fail(message):
    """Stop a post script with a message that the bench log keeps."""
    print(f"measure: {message}", file=sys.stderr)
    sys.exit(1)
