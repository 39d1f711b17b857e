import itertools
import os

import numpy as np
import pytest

from alfos import tcomp
from alfos.tcomp import GAIN_FRACTION, TcompError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VECTORS = os.path.join(CASES, "tcomp_vectors.txt")
ONE = 1 << tcomp.G0_FRACTION


def read_vectors(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                rows.append([int(field) for field in line.split()])
    return np.array(rows, dtype=np.int64)


def exact_product(x, t, g0, g1, g2, t0):
    """x times the bracket from the codes, in real numbers."""
    delta = float(t - t0)
    return x * (g0 / 2 ** tcomp.G0_FRACTION + g1 / 2 ** tcomp.G1_FRACTION * delta
                + g2 / 2 ** tcomp.G2_FRACTION * delta ** 2)


# KNOWN ANSWERS

@pytest.mark.parametrize("x", [-32768, -1, 0, 1, 12345, 32767])
@pytest.mark.parametrize("t", [-32768, -1, 0, 32767])
def test_unit_gain_returns_x(x, t):
    assert tcomp.compensate(x, t, ONE, 0, 0, 0) == x


@pytest.mark.parametrize("x, expected", [(32767, 32767), (-32768, -32768), (20000, 32767), (-20000, -32768)])
def test_saturation_both_ways(x, expected):
    assert tcomp.compensate(x, 0, 2 * ONE - 1, 0, 0, 0) == expected


def test_negative_bracket_saturates_the_other_way():
    g1 = tcomp.code_range("g1")[0]
    assert exact_product(30000, 10000, ONE, g1, 0, 0) < -32768
    assert tcomp.compensate(30000, 10000, ONE, g1, 0, 0) == -32768
    assert tcomp.compensate(-30000, 10000, ONE, g1, 0, 0) == 32767


@pytest.mark.parametrize("x, expected", [(1, 2), (-1, -1), (3, 5), (-3, -4), (21845, 32767), (-21845, -32767)])
def test_half_a_code_rounds_up(x, expected):
    assert exact_product(x, 0, 3 * ONE // 2, 0, 0, 0) % 1 == 0.5
    assert tcomp.compensate(x, 0, 3 * ONE // 2, 0, 0, 0) == expected


def test_output_rounds_half_up_against_real_numbers():
    rows = read_vectors(VECTORS)
    for x, t, g0, g1, g2, t0, y in rows[:200]:
        delta = int(t - t0)
        gain_code = tcomp.gain(int(g0), tcomp.slope(int(g1), int(g2), delta), delta)
        exact = int(x) * gain_code / 2 ** GAIN_FRACTION
        assert y == min(max(np.floor(exact + 0.5), -32768), 32767)


def test_arrays_and_integers_agree():
    rows = read_vectors(VECTORS)
    arrays = tcomp.compensate(*rows[:, :6].T)
    assert np.array_equal(arrays, rows[:, 6])


# FORMATS

@pytest.mark.parametrize("codes_per_kelvin", [4, 40])
@pytest.mark.parametrize("g0", [0.5, 2.0])
def test_formats_hold_the_trim_range(g0, codes_per_kelvin):
    tcomp.coefficients(g0, 1e-3, codes_per_kelvin)
    tcomp.coefficients(g0, 0.0, codes_per_kelvin)


def test_coefficient_outside_its_format_fails():
    with pytest.raises(TcompError, match="g1"):
        tcomp.coefficients(1.0, 1e-2, 4)
    with pytest.raises(TcompError, match="g0"):
        tcomp.coefficients(4.0, 0.0, 4)


def test_word_length_costs_under_0_02_percent():
    """Codes and rounding against the real bracket, for results near full scale of either sign."""
    worst = 0.0
    temperatures = np.arange(-40, 125.01, 0.5)
    for codes_per_kelvin in np.linspace(4, 40, 7):
        t = np.round(codes_per_kelvin * (temperatures + 273.15)).astype(np.int64)
        for alpha, g0, reference in itertools.product([0, 2.5e-4, 5e-4, 1e-3], [0.5, 1.0, 2.0], [-40, 27, 125]):
            codes = tcomp.coefficients(g0, alpha, codes_per_kelvin)
            g1 = -alpha * g0 / codes_per_kelvin
            t0 = tcomp.temperature_code(reference, codes_per_kelvin)
            delta = t - t0
            bracket = g0 + g1 * delta + g1 ** 2 / g0 * delta.astype(float) ** 2
            for target in (32767, -32768):
                x = np.trunc(target / bracket).astype(np.int64)
                y = tcomp.compensate(x, t, codes[0], codes[1], codes[2], t0)
                worst = max(worst, float(np.max(np.abs(y / (x * bracket) - 1))))
    assert worst < 2e-4


def test_block_registers_hold_every_reachable_value():
    """The RTL keeps the slope in 26 bits, the gain in 30 and the last sum, 12 bits down, in 35."""
    ends = [tcomp.code_range(name) for name in ("x", "t", "g0", "g1", "g2", "t0")]
    x, t, g0, g1, g2, t0 = np.array(list(itertools.product(*ends)), dtype=np.int64).T
    delta = t - t0
    slope = tcomp.slope(g1, g2, delta)
    gain = tcomp.gain(g0, slope, delta)
    last_sum = (x * gain + (1 << 17)) >> 12
    for value, bits in ((slope, 26), (gain, 30), (last_sum, 35)):
        assert np.all((value >= -(1 << (bits - 1))) & (value < (1 << (bits - 1))))


# VECTORS

def test_vectors_file_is_the_generator_output(tmp_path):
    fresh = tmp_path / "tcomp_vectors.txt"
    tcomp.main(["tcomp", "vectors", str(fresh)])
    assert fresh.read_text() == open(VECTORS).read()


def test_vectors_file_says_how_it_was_written():
    with open(VECTORS) as handle:
        assert handle.readline().startswith("# Written by python3 -m alfos.tcomp vectors")


def test_vectors_cover_the_special_cases():
    rows = read_vectors(VECTORS)
    x, t, y = rows[:, 0], rows[:, 1], rows[:, 6]
    exact = np.array([exact_product(*map(int, row[:6])) for row in rows])
    for code in tcomp.CODE_EXTREMES:
        assert np.any(x == code) and np.any(t == code)
    assert np.any((exact > 32767.5) & (y == 32767))
    assert np.any((exact < -32768.5) & (y == -32768))
    assert np.sum(np.mod(exact, 1) == 0.5) >= 10
    assert len(rows) > 500
