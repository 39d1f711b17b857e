"""Bit-exact model of the compensation block alfos_tcomp, and its vectors: `python3 -m alfos.tcomp vectors FILE`."""

import random
import sys

import numpy as np

# FORMATS
G0_FRACTION = 16
G1_FRACTION = 28
G2_FRACTION = 41
SLOPE_FRACTION = 30            # G1 + G2 (t - T0)
GAIN_FRACTION = 18             # the whole bracket
OUTPUT_BITS = 16
WIDTHS = {"x": 16, "t": 16, "g0": 18, "g1": 19, "g2": 20, "t0": 16}
UNSIGNED = ("g0",)

# VECTORS
SEED = 1
COLUMNS = ("x", "t", "g0", "g1", "g2", "t0", "y")
HEADER = "# Written by python3 -m alfos.tcomp vectors tests/cases/tcomp_vectors.txt, not to be edited by hand."
CODE_EXTREMES = (-32768, -1, 0, 32767)
RANDOM_REALISTIC = 400
RANDOM_CODES = 100
HALF_CODE_CASES = 8            # of each rounding step


class TcompError(Exception):
    """A coefficient outside its format."""


# MODEL

def round_shift(value, bits):
    """value / 2^bits, rounded half up (towards plus infinity)."""
    return (value + (1 << (bits - 1))) >> bits


def saturate(value, bits=OUTPUT_BITS):
    return np.clip(value, -(1 << (bits - 1)), (1 << (bits - 1)) - 1)


def slope(g1, g2, delta):
    """G1 + G2 (t - T0) in units of 2^-SLOPE_FRACTION."""
    return (g1 << (SLOPE_FRACTION - G1_FRACTION)) + round_shift(g2 * delta, G2_FRACTION - SLOPE_FRACTION)


def gain(g0, slope_code, delta):
    """G0 + slope (t - T0) in units of 2^-GAIN_FRACTION."""
    return (g0 << (GAIN_FRACTION - G0_FRACTION)) + round_shift(slope_code * delta, SLOPE_FRACTION - GAIN_FRACTION)


def output(x, gain_code):
    return saturate(round_shift(x * gain_code, GAIN_FRACTION))


def compensate(x, t, g0, g1, g2, t0):
    """y from codes, for Python integers or numpy int64 arrays."""
    delta = t - t0
    return output(x, gain(g0, slope(g1, g2, delta), delta))


# COEFFICIENTS

def code_range(name):
    bits = WIDTHS[name]
    if name in UNSIGNED:
        return 0, (1 << bits) - 1
    return -(1 << (bits - 1)), (1 << (bits - 1)) - 1


def quantise(value, fraction, name):
    code = round(value * 2 ** fraction)
    low, high = code_range(name)
    if not low <= code <= high:
        raise TcompError(f"{name} = {value:.6g} is outside its format ({low} to {high} in units of 2^-{fraction})")
    return code


def coefficients(g0, alpha, codes_per_kelvin, curvature=0.0):
    """Codes of G0, G1 and G2 for a plate whose sensitivity rises by alpha per kelvin about T0.

    G2 = G1^2 / G0 inverts a sensitivity that is linear in temperature, and curvature adds to it.
    """
    g1 = -alpha * g0 / codes_per_kelvin
    g2 = g1 ** 2 / g0 + curvature
    return quantise(g0, G0_FRACTION, "g0"), quantise(g1, G1_FRACTION, "g1"), quantise(g2, G2_FRACTION, "g2")


def temperature_code(celsius, codes_per_kelvin):
    """Code of a sensor that is proportional to absolute temperature."""
    return int(round(codes_per_kelvin * (celsius + 273.15)))


# VECTOR SETS

def realistic_case(rng):
    codes_per_kelvin = rng.uniform(4, 40)
    g0, g1, g2 = coefficients(rng.uniform(0.5, 2), rng.uniform(0, 1e-3), codes_per_kelvin)
    t = temperature_code(rng.uniform(-40, 125), codes_per_kelvin)
    t0 = temperature_code(rng.uniform(-40, 125), codes_per_kelvin)
    return rng.randint(-32768, 32767), t, g0, g1, g2, t0


def extreme_cases():
    cases = []
    for x in CODE_EXTREMES + (1, 12345, -12345):
        for t in CODE_EXTREMES:
            cases.append((x, t, 1 << G0_FRACTION, 0, 0, 0))

    trims = [(1.0, 1e-3, 40, 27), (2.0, 5e-4, 4, -40), (0.5, 0.0, 20, 125)]
    for g0, alpha, codes_per_kelvin, reference in trims:
        coefficient_codes = coefficients(g0, alpha, codes_per_kelvin)
        t0 = temperature_code(reference, codes_per_kelvin)
        for x in CODE_EXTREMES:
            for t in CODE_EXTREMES:
                cases.append((x, t, *coefficient_codes, t0))

    # Widest internal values: every coefficient at an end of its format and t - T0 at +/-65535.
    for g0 in code_range("g0"):
        for g1 in code_range("g1"):
            for g2 in code_range("g2"):
                for t, t0 in ((32767, -32768), (-32768, 32767)):
                    for x in (-32768, -1, 1, 32767):
                        cases.append((x, t, g0, g1, g2, t0))
    return cases


def saturation_cases():
    near_two = (2 << G0_FRACTION) - 1
    one_and_a_half = 3 << (G0_FRACTION - 1)
    negative = 1 << G0_FRACTION, code_range("g1")[0], 0
    return [
        (32767, 0, near_two, 0, 0, 0),
        (-32768, 0, near_two, 0, 0, 0),
        (21845, 0, one_and_a_half, 0, 0, 0),        # 32767.5 rounds to 32768, then saturates
        (21844, 0, one_and_a_half, 0, 0, 0),
        (-21845, 0, one_and_a_half, 0, 0, 0),       # -32767.5 rounds to -32767
        (-21846, 0, one_and_a_half, 0, 0, 0),
        (30000, 10000, *negative, 0),               # the bracket is negative here
        (-30000, 10000, *negative, 0),
    ]


def exact_half_cases():
    one_and_a_half = 3 << (G0_FRACTION - 1)
    half = 1 << (G0_FRACTION - 1)
    cases = [(x, 0, one_and_a_half, 0, 0, 0) for x in (1, -1, 3, -3, 4097, -4097)]
    cases += [(x, 0, half, 0, 0, 0) for x in (1, -1, 32767, -32767)]
    return cases


def output_half_cases(rng, count):
    """Realistic cases whose x times the bracket lies exactly half a code above an output step, of both signs."""
    xs = np.arange(-32768, 32768, dtype=np.int64)
    found = []
    while len(found) < count:
        _, t, g0, g1, g2, t0 = realistic_case(rng)
        delta = t - t0
        gain_code = gain(g0, slope(g1, g2, delta), delta)
        on_half = (xs * gain_code) % (1 << GAIN_FRACTION) == 1 << (GAIN_FRACTION - 1)
        sign = (xs > 0) if len(found) % 2 == 0 else (xs < 0)
        candidates = np.nonzero(on_half & sign & (np.abs(xs * gain_code) < 32767 << GAIN_FRACTION))[0].tolist()
        if candidates:
            found.append((int(xs[rng.choice(candidates)]), t, g0, g1, g2, t0))
    return found


def scan_for_half(rng, step, count):
    """Realistic cases in which the slope or the gain step lands exactly on half an LSB and decides y.

    Every t of a random trim is tried. The step's value one LSB lower, as truncation would leave
    it, gives another y for the x that is chosen.
    """
    found = []
    while len(found) < count:
        codes_per_kelvin = rng.uniform(4, 40)
        g0, g1, g2 = coefficients(rng.uniform(0.5, 2), rng.uniform(0, 1e-3), codes_per_kelvin)
        t0 = temperature_code(rng.uniform(-40, 125), codes_per_kelvin)
        low, high = temperature_code(-40, codes_per_kelvin), temperature_code(125, codes_per_kelvin)
        ts = np.arange(low, high + 1, dtype=np.int64)
        delta = ts - t0
        slope_code = slope(g1, g2, delta)
        if step == "slope":
            bits = G2_FRACTION - SLOPE_FRACTION
            on_half = (g2 * delta) % (1 << bits) == 1 << (bits - 1)
            moved = gain(g0, slope_code, delta) != gain(g0, slope_code - 1, delta)
        else:
            bits = SLOPE_FRACTION - GAIN_FRACTION
            on_half = (slope_code * delta) % (1 << bits) == 1 << (bits - 1)
            moved = np.ones_like(on_half)
        hits = np.nonzero(on_half & moved)[0].tolist()
        if not hits:
            continue
        t = int(ts[rng.choice(hits)])
        case = deciding_x(rng, step, t, g0, g1, g2, t0)
        if case:
            found.append(case)
    return found


def deciding_x(rng, step, t, g0, g1, g2, t0):
    xs = np.arange(-32768, 32768, dtype=np.int64)
    delta = t - t0
    slope_code = slope(g1, g2, delta)
    gain_code = gain(g0, slope_code, delta)
    lower = gain(g0, slope_code - 1, delta) if step == "slope" else gain_code - 1
    deciding = (output(xs, gain_code) != output(xs, lower)) & (np.abs(xs * gain_code) < 32767 << GAIN_FRACTION)
    candidates = np.nonzero(deciding)[0].tolist()
    if not candidates:
        return None
    return int(xs[rng.choice(candidates)]), t, g0, g1, g2, t0


def random_code_case(rng):
    return tuple(rng.randint(*code_range(name)) for name in COLUMNS[:-1])


def vectors(seed=SEED):
    # The stdlib generator is used because numpy does not promise the same stream across
    # versions, and the committed file is compared with a fresh run.
    rng = random.Random(seed)
    cases = extreme_cases() + saturation_cases() + exact_half_cases()
    cases += output_half_cases(rng, HALF_CODE_CASES)
    cases += scan_for_half(rng, "gain", HALF_CODE_CASES)
    cases += scan_for_half(rng, "slope", HALF_CODE_CASES)
    cases += [realistic_case(rng) for _ in range(RANDOM_REALISTIC)]
    cases += [random_code_case(rng) for _ in range(RANDOM_CODES)]
    return [(*case, int(compensate(*case))) for case in cases]


def write_vectors(path, seed=SEED):
    rows = vectors(seed)
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        handle.write("# " + " ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")
    return len(rows)


def main(argv):
    if len(argv) != 3 or argv[1] != "vectors":
        print("usage: python3 -m alfos.tcomp vectors FILE", file=sys.stderr)
        sys.exit(1)
    count = write_vectors(argv[2])
    print(f"wrote {count} vectors to {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
