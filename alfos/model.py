"""Behavioural model of the ALFOS chain: `python3 -m alfos.model {report,spectrum} PARAMETERS.json`.

The chain is solved once per spin period, at the instants at which its charges are frozen and
read. Each switched-capacitor stage conserves the charge on its two virtual grounds from the
opening of its autozero switch to the sample, and its OTA needs the input that its open-loop
transfer gives for the differential output. Both sides are kept apart, so a capacitor that
differs between the sides moves the figures as it does in the circuit, and that includes the
common-mode step of the CDS output across the spin edge, which such a difference turns into a
differential error.
"""

import json
import math
import sys
from dataclasses import asdict, dataclass, fields

import numpy as np

from alfos.measure import PERIOD, TICK

BOLTZMANN = 1.380649e-23
GAP = 15e-9                                   # p1 to p2 at the 5 V gates
SETTLING = 15 * TICK - (8 * TICK + GAP)        # spin edge to the falling edge of sample
SAMPLE_RATE = 1 / PERIOD
ORIENTATIONS = (+1, -1)                       # Hall sign of the autozero and of the reading orientation
NEWTON_STEPS = 30


class ModelError(Exception):
    """Parameters that can't be read or a solve that did not converge."""


# PARAMETERS

@dataclass
class Stage:
    """One fully differential switched-capacitor stage, side p first in every pair."""
    sampling: list          # Cs, input to virtual ground (F)
    feedback: list          # Cf, virtual ground to output or to its reset level (F)
    bank: list              # range bank, virtual ground to the reset level, or to the output in range mode (F)
    parasitic: list         # virtual ground to quiet nodes, wiring and devices (F)
    bridge: float           # between the two virtual grounds (F)
    clock_charge: list      # charge that the phase lines couple onto each virtual ground from freeze to sample (C)
    transfer: list          # OTA input needed for a differential output v, side n's virtual ground less side p's, as polynomial coefficients c0, c1 ... (V)
    output_common: float    # output common mode held by the CMFB, at the sample (V)
    common_step: float      # output common mode at the sample less that before the spin edge (V)
    reset_level: float      # level of Cf's output plate during autozero, or nan where the autozero shorts Cf (V)
    injection: list         # charge that the opening autozero switch leaves on each virtual ground (C)
    tau: float              # settling time constant of the amplifying phase (s)
    noise_density: float    # OTA input noise, differential, white (V/rtHz)
    bandwidth: float        # OTA unity-gain bandwidth (Hz)


@dataclass
class Plate:
    sensitivity: float      # S_V (1/T)
    resistance: float       # across each contact pair (Ohm)
    current: float          # bias current from the plate source (A)
    common_mode: float      # sense contacts' common mode (V)
    source_resistance: float  # plate and sense switches, between the sense contacts (Ohm)


@dataclass
class Parameters:
    corner: str
    temperature: float      # C
    plate: Plate
    cds: Stage
    gain5: Stage

    @property
    def kelvin(self):
        return self.temperature + 273.15

    @property
    def hall_per_tesla(self):
        return self.plate.sensitivity * self.plate.resistance * self.plate.current


def save_parameters(parameters, path):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=2, allow_nan=True)


def load_parameters(path):
    """Parameters from a file that save_parameters wrote; any missing or malformed entry fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: can't read the parameter file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file, {error.msg} at line {error.lineno}") from None
    try:
        return Parameters(corner=str(data["corner"]), temperature=_number(data["temperature"], "temperature"),
                          plate=_record(Plate, data["plate"], "plate"), cds=_record(Stage, data["cds"], "cds"),
                          gain5=_record(Stage, data["gain5"], "gain5"))
    except KeyError as error:
        raise ModelError(f"{path}: no entry {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def _record(kind, data, name):
    if not isinstance(data, dict):
        raise ValueError(f"{name} is not a table")
    values = {}
    for field in fields(kind):
        if field.name not in data:
            raise KeyError(f"{name}.{field.name}")
        value = data[field.name]
        if isinstance(value, list):
            values[field.name] = [_number(item, f"{name}.{field.name}") for item in value]
            if field.name != "transfer" and len(value) != 2:
                raise ValueError(f"{name}.{field.name} holds {len(value)} values, not one for each side")
        else:
            values[field.name] = _number(value, f"{name}.{field.name}")
    if kind is Stage and not values["transfer"]:
        raise ValueError(f"{name}.transfer is empty")
    return kind(**values)


# STAGE EQUATIONS

def transfer(stage, output):
    return np.polyval(stage.transfer[::-1], output)


def transfer_slope(stage, output):
    return np.polyval(np.polyder(stage.transfer[::-1]), output)


def autozero(stage, noise=0.0):
    """Differential output with the OTA's inputs tied to its outputs: g(v) + v = noise."""
    output = np.zeros_like(np.asarray(noise, dtype=float))
    for _ in range(NEWTON_STEPS):
        step = (transfer(stage, output) + output - noise) / (transfer_slope(stage, output) + 1)
        output = output - step
        if np.all(np.abs(step) < 1e-12):
            return output
    raise ModelError("the autozero solve did not converge")


def frozen_charge(stage, inputs, outputs, grounds, extra):
    """Charge on each virtual ground at the opening of the autozero switch."""
    plates = outputs if math.isnan(stage.reset_level) else (stage.reset_level, stage.reset_level)
    charge = []
    for side, other in ((0, 1), (1, 0)):
        charge.append(stage.sampling[side] * (grounds[side] - inputs[side])
                      + (stage.feedback[side] + stage.bank[side]) * (grounds[side] - plates[side])
                      + stage.parasitic[side] * grounds[side]
                      + stage.bridge * (grounds[side] - grounds[other])
                      + stage.injection[side] + extra[side])
    return charge


def amplify(stage, charge, inputs, noise=0.0, clock=True, range_mode=False):
    """Outputs (p, n) for given input plates and frozen charge, solving the OTA's transfer.

    clock is False for a reading before the spin edge, which has neither the phase lines'
    charge nor the common-mode step of the edge. In range mode the bank's plates follow the
    outputs, otherwise they stay on the reset level.

    Given the differential output v, the two charge equations are linear in the virtual grounds,
    so side n's less side p's is a + b v, and the OTA needs g(v) = a + b v - noise.
    """
    cs, cf, bank, cp, cb = stage.sampling, stage.feedback, stage.bank, stage.parasitic, stage.bridge
    coupled = stage.clock_charge if clock else (0.0, 0.0)
    common = stage.output_common if clock else stage.output_common - stage.common_step
    diagonal = [cs[side] + cf[side] + bank[side] + cp[side] + cb for side in (0, 1)]
    determinant = diagonal[0] * diagonal[1] - cb * cb

    def grounds(output):
        outputs = (common + output / 2, common - output / 2)
        right = []
        for side in (0, 1):
            plate = outputs[side] if range_mode else stage.reset_level
            right.append(charge[side] + coupled[side] + cs[side] * inputs[side] + cf[side] * outputs[side]
                         + (bank[side] * plate if bank[side] else 0.0))
        groundp = (diagonal[1] * right[0] + cb * right[1]) / determinant
        groundn = (cb * right[0] + diagonal[0] * right[1]) / determinant
        return groundp, groundn

    zero = grounds(0.0)
    unit = grounds(1.0)
    offset = zero[1] - zero[0]
    slope = (unit[1] - unit[0]) - offset
    output = np.zeros_like(np.asarray(offset + noise, dtype=float))
    for _ in range(NEWTON_STEPS):
        residual = transfer(stage, output) - (offset + slope * output - noise)
        step = residual / (transfer_slope(stage, output) - slope)
        output = output - step
        if np.all(np.abs(step) < 1e-12):
            return common + output / 2, common - output / 2
    raise ModelError("the amplifying solve did not converge")


def freeze(stage, inputs, noise=0.0, sampled=(0.0, 0.0)):
    """Charge frozen when the autozero opens, with the OTA settled in unity feedback before the spin edge."""
    output = autozero(stage, noise)
    common = stage.output_common - stage.common_step
    outputs = (common + output / 2, common - output / 2)
    return frozen_charge(stage, inputs, outputs, outputs, sampled)


def feedback_factor(stage, range_mode=False):
    """Mean over both sides of the amplifying phase's feedback factor."""
    factors = []
    for side in (0, 1):
        total = (stage.sampling[side] + stage.feedback[side] + stage.bank[side] + stage.parasitic[side]
                 + 2 * stage.bridge)
        factors.append((stage.feedback[side] + (stage.bank[side] if range_mode else 0.0)) / total)
    return float(np.mean(factors))


def settling_tau(stage, range_mode=False):
    """The block run's time constant, scaled to the feedback factor of range mode."""
    if not range_mode:
        return stage.tau
    return stage.tau * feedback_factor(stage) / feedback_factor(stage, range_mode=True)


def settled_fraction(tau, time):
    return np.exp(-time / tau)


def cascade_fraction(tau1, tau2, time):
    """What is left of a unit step after two first-order stages in cascade."""
    if abs(tau1 - tau2) < 1e-3 * tau1:
        return (1 + time / tau1) * np.exp(-time / tau1)
    return (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2)


# CHAIN

def plate_inputs(parameters, hall, offset, orientation, noise=0.0):
    """Sense contact voltages (p, n) in orientation I (+1) or II (-1), where II reverses the Hall voltage."""
    differential = orientation * hall + offset + noise
    common = parameters.plate.common_mode
    return common + differential / 2, common - differential / 2


def chain(parameters, field, offset, rng=None, range_mode=False):
    """Differential output samples, one per period, for arrays of field (T) and plate offset (V)."""
    field = np.asarray(field, dtype=float)
    offset = np.broadcast_to(np.asarray(offset, dtype=float), field.shape)
    hall = parameters.hall_per_tesla * field
    noise = Noise(parameters, field.shape, rng)
    cds, gain5 = parameters.cds, parameters.gain5

    # CDS: autozero in orientation I, hold through the spin edge, read in orientation II
    autozeroed, reading = ORIENTATIONS
    first = plate_inputs(parameters, hall, offset, autozeroed)
    charge = freeze(cds, first, noise.cds_autozero, noise.cds_sampled)
    first = plate_inputs(parameters, hall, offset, autozeroed, noise.plate_first)
    second = plate_inputs(parameters, hall, offset, reading, noise.plate_second)
    reference = amplify(cds, charge, first, noise.cds_reference, clock=False)
    final = amplify(cds, charge, second, noise.cds_amplify)

    # GAIN-5: its reference is the CDS output after the CDS autozero has opened; the inputs are crossed
    charge5 = freeze(gain5, (reference[1], reference[0]), noise.gain5_autozero, noise.gain5_sampled)
    before5 = amplify(gain5, charge5, (reference[1], reference[0]), clock=False, range_mode=range_mode)
    final5 = amplify(gain5, charge5, (final[1], final[0]), noise.gain5_amplify, range_mode=range_mode)

    left = cascade_fraction(cds.tau, settling_tau(gain5, range_mode), SETTLING)
    outp = final5[0] + (before5[0] - final5[0]) * left
    outn = final5[1] + (before5[1] - final5[1]) * left
    return outp - outn


class Noise:
    """Noise of one output sample, drawn at the instants at which the chain freezes or reads it.

    Each autozero stores its OTA's noise within the unity-gain bandwidth and leaves kT/C on each
    sampling capacitor. What the CDS autozero stores is in both readings that the gain-5 stage
    takes, so it cancels; the plate and the CDS OTA are read twice through the closed-loop
    bandwidth of the cascade, at the gain-5 reference and at the sample. The OTA noise is taken as
    white: the flicker part below the spin rate is what the autozero removes.
    """

    def __init__(self, parameters, shape, rng):
        self.cds_sampled = (0.0, 0.0)
        self.gain5_sampled = (0.0, 0.0)
        sigmas = self.sigmas(parameters)
        for name in sigmas:
            setattr(self, name, 0.0)
        if rng is None:
            return
        kt = BOLTZMANN * parameters.kelvin
        for name, sigma in sigmas.items():
            setattr(self, name, sigma * rng.standard_normal(shape))
        self.cds_sampled = tuple(math.sqrt(kt * c) * rng.standard_normal(shape) for c in parameters.cds.sampling)
        self.gain5_sampled = tuple(math.sqrt(kt * c) * rng.standard_normal(shape) for c in parameters.gain5.sampling)

    @staticmethod
    def sigmas(parameters):
        """Standard deviations of the voltage sources (V rms)."""
        cds, gain5 = parameters.cds, parameters.gain5
        kt = BOLTZMANN * parameters.kelvin
        read_bandwidth = 1 / (4 * (cds.tau + gain5.tau))    # noise bandwidth of two poles in cascade
        plate = math.sqrt(4 * kt * parameters.plate.source_resistance * read_bandwidth)
        return {
            "plate_first": plate,
            "plate_second": plate,
            "cds_autozero": cds.noise_density * math.sqrt(math.pi / 2 * cds.bandwidth),
            "cds_reference": cds.noise_density * math.sqrt(read_bandwidth),
            "cds_amplify": cds.noise_density * math.sqrt(read_bandwidth),
            "gain5_autozero": gain5.noise_density * math.sqrt(math.pi / 2 * gain5.bandwidth),
            "gain5_amplify": gain5.noise_density * math.sqrt(1 / (4 * gain5.tau)),
        }


# FIGURES

FULL_SCALE_FIELD = 0.05
RANGE_FIELD = 0.2                             # full scale in range mode (T)
PLATE_OFFSET = 4.36e-3


def full_scale(range_mode):
    return RANGE_FIELD if range_mode else FULL_SCALE_FIELD


def gain(parameters, range_mode=False):
    """Output over the plate's Hall voltage at +full scale and -full scale, as the gain bench reads it."""
    field = full_scale(range_mode)
    output = chain(parameters, [field, -field], PLATE_OFFSET, range_mode=range_mode)
    hall = parameters.hall_per_tesla * np.array([field, -field])
    return output / hall


def nonlinearity(parameters, points=21, range_mode=False):
    """Largest distance from the best straight line over the range, in percent of its full scale."""
    field = np.linspace(-full_scale(range_mode), full_scale(range_mode), points)
    output = chain(parameters, field, PLATE_OFFSET, range_mode=range_mode)
    slope, intercept = np.polyfit(field, output, 1)
    return 100 * float(np.max(np.abs(output - (slope * field + intercept)))) / (slope * full_scale(range_mode))


def offset(parameters):
    """Residual offset at the plate for both plate-offset signs (V)."""
    output = chain(parameters, [0.0, 0.0], [PLATE_OFFSET, -PLATE_OFFSET])
    return output / float(np.mean(gain(parameters)))


def sample_noise(parameters, count=4096, seed=1):
    """Plate-referred rms noise of the output samples at zero field (V), from a seeded record."""
    rng = np.random.default_rng(seed)
    output = chain(parameters, np.zeros(count), PLATE_OFFSET, rng)
    return float(np.std(output)) / float(np.mean(gain(parameters)))


def spectrum(parameters, count=2 ** 16, amplitude=0.02, cycles=331, seed=1):
    """Output spectrum of a field sine with noise: (frequency, plate-referred density in V/rtHz)."""
    rng = np.random.default_rng(seed)
    time = np.arange(count) * PERIOD
    field = amplitude * np.sin(2 * math.pi * cycles * time / (count * PERIOD))
    output = chain(parameters, field, PLATE_OFFSET, rng)
    referred = output / float(np.mean(gain(parameters)))
    window = np.hanning(count)
    transform = np.fft.rfft((referred - np.mean(referred)) * window)
    density = np.abs(transform) * math.sqrt(2 / (SAMPLE_RATE * np.sum(window ** 2)))
    frequency = np.fft.rfftfreq(count, PERIOD)
    return frequency, density


def report(parameters):
    """Model figures as `name = value` lines."""
    gains = gain(parameters)
    residual = offset(parameters)
    noise = sample_noise(parameters)
    lines = [f"gain_vv = {float(np.mean(gains)):.4f}"]
    lines += [f"offset_uv = {1e6 * value:.3f}" for value in residual]
    lines += [f"inl_pct = {nonlinearity(parameters):.5f}",
              f"range_gain_vv = {float(np.mean(gain(parameters, range_mode=True))):.4f}",
              f"range_inl_pct = {nonlinearity(parameters, range_mode=True):.5f}",
              f"sample_noise_uv = {1e6 * noise:.3f}",
              f"sample_noise_ut = {1e6 * noise / parameters.hall_per_tesla:.1f}",
              f"sample_density_nv = {1e9 * noise / math.sqrt(SAMPLE_RATE / 2):.2f}"]
    return lines


# COMMAND LINE

def plot_spectrum(parameters, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, density = spectrum(parameters)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 20 * np.log10(density[1:] / 1e-9), linewidth=0.6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Plate-referred density (dB nV/rtHz)")
    axes.set_title(f"Model output spectrum, {parameters.corner}, 2^16 samples, 20 mT sine", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.99, 0.01, "generated by python3 -m alfos.model spectrum", ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("report", "spectrum") or (argv[1] == "spectrum" and len(argv) != 4):
        print("usage: python3 -m alfos.model report PARAMETERS.json | spectrum PARAMETERS.json OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        parameters = load_parameters(argv[2])
        if argv[1] == "report":
            print("\n".join(report(parameters)))
        else:
            plot_spectrum(parameters, argv[3])
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
