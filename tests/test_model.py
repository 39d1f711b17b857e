import copy
import math
import os

import numpy as np
import pytest

from alfos import model, model_bench
from alfos.measure import MeasureError
from alfos.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 200e-15


def stage(sampling, feedback, reset_level, transfer=(0.0,), common=2.0, bank=0):
    return model.Stage(sampling=[sampling * UNIT] * 2, feedback=[feedback * UNIT] * 2, bank=[bank * UNIT] * 2,
                       parasitic=[0.0, 0.0], bridge=0.0, clock_charge=[0.0, 0.0], transfer=list(transfer),
                       output_common=common, common_step=0.0, reset_level=reset_level, injection=[0.0, 0.0],
                       tau=20e-9, noise_density=0.0, bandwidth=20e6)


def ideal():
    """Exact ratios, OTAs that need no input, no parasitics and no noise."""
    plate = model.Plate(sensitivity=0.082, resistance=7.5e3, current=200e-6, common_mode=0.75, source_resistance=0.0)
    return model.Parameters(corner="tt", temperature=27.0, plate=plate, cds=stage(20, 2, math.nan),
                            gain5=stage(5, 1, 2.5, common=2.5, bank=3))


# GAIN AND OFFSET

def test_ideal_chain_gives_exactly_100_and_no_offset():
    parameters = ideal()
    assert model.gain(parameters) == pytest.approx([100.0, 100.0], abs=1e-9)
    assert model.offset(parameters) == pytest.approx([0.0, 0.0], abs=1e-12)
    assert model.nonlinearity(parameters) == pytest.approx(0.0, abs=1e-9)


def test_half_the_feedback_capacitor_doubles_the_gain():
    parameters = ideal()
    parameters.cds.feedback = [UNIT, UNIT]
    assert model.gain(parameters) == pytest.approx([200.0, 200.0], rel=1e-12)


def test_reversed_orientations_flip_the_sign():
    parameters = ideal()
    original = model.ORIENTATIONS
    try:
        model.ORIENTATIONS = (-1, +1)
        assert model.gain(parameters) == pytest.approx([-100.0, -100.0], rel=1e-12)
        assert model.offset(parameters) == pytest.approx([0.0, 0.0], abs=1e-12)
    finally:
        model.ORIENTATIONS = original


def test_finite_gain_follows_the_feedback_factor():
    parameters = ideal()
    gain = 2000.0
    parameters.cds.transfer = [0.0, 1 / gain]
    parameters.cds.parasitic = [0.5 * UNIT, 0.5 * UNIT]
    beta = 2 / (20 + 2 + 0.5)
    expected = 100 / (1 + 1 / (gain * beta))
    assert model.gain(parameters) == pytest.approx([expected, expected], rel=1e-9)


def test_one_short_sampling_unit_of_the_gain5_stage():
    # With the output common mode held, both virtual grounds move together, so the stage gain is
    # (Cs_p C_n + Cs_n C_p) / Cf (C_p + C_n), where C is all the capacitance on a virtual ground.
    # 4 and 5 units give 76/17 with the bank on VCM2 and 49/11 without it.
    parameters = ideal()
    parameters.gain5.sampling = [4 * UNIT, 5 * UNIT]
    assert model.gain(parameters) == pytest.approx([20 * 76 / 17] * 2, rel=1e-9)
    parameters.gain5.bank = [0.0, 0.0]
    assert model.gain(parameters) == pytest.approx([20 * 49 / 11] * 2, rel=1e-9)


def test_cds_common_mode_step_through_one_short_sampling_unit():
    # Each virtual ground takes Cs/(Cs + Cf + bank) of an input common-mode step, 4/8 on side p
    # and 5/9 on side n. The output moves by the difference over the mean of Cf/(Cs + Cf + bank).
    parameters = ideal()
    parameters.gain5.sampling = [4 * UNIT, 5 * UNIT]
    settled = model.gain(parameters)
    step = 10e-3
    parameters.cds.common_step = step
    shift = (5 / 9 - 4 / 8) / ((1 / 8 + 1 / 9) / 2) * step
    hall = parameters.hall_per_tesla * model.FULL_SCALE_FIELD
    assert model.gain(parameters) == pytest.approx(settled + shift / hall * np.array([1, -1]), rel=1e-9)


def test_matched_stages_reject_the_cds_common_mode_step():
    parameters = ideal()
    parameters.cds.common_step = 50e-3
    assert model.gain(parameters) == pytest.approx([100.0, 100.0], abs=1e-9)


def test_nonlinear_transfer_bends_the_line():
    parameters = ideal()
    parameters.cds.transfer = [0.0, 1 / 2000.0, 0.0, 0.05]
    assert model.nonlinearity(parameters) > 1e-4


# RANGE MODE

def test_ideal_chain_in_range_mode_gives_exactly_25():
    parameters = ideal()
    assert model.gain(parameters, range_mode=True) == pytest.approx([25.0, 25.0], abs=1e-9)
    assert model.nonlinearity(parameters, range_mode=True) == pytest.approx(0.0, abs=1e-9)


def test_bank_on_the_output_divides_an_ideal_stage_by_four():
    parameters = ideal()
    ratio = model.gain(parameters, range_mode=True) / model.gain(parameters)
    assert ratio == pytest.approx([1 / 4, 1 / 4], rel=1e-12)


def test_bank_switching_with_finite_gain():
    # The stage gain is (Cs/Cf) / (1 + 1/(A beta)): beta is 1/9 with the bank on VCM2 and 4/9 on
    # the output, so range mode divides the gain by 4 (1 + 9/A) / (1 + 9/(4 A)).
    parameters = ideal()
    gain = 3000.0
    parameters.gain5.transfer = [0.0, 1 / gain]
    normal = 100 / (1 + 9 / gain)
    ranged = 25 / (1 + 9 / (4 * gain))
    assert model.gain(parameters) == pytest.approx([normal, normal], rel=1e-9)
    assert model.gain(parameters, range_mode=True) == pytest.approx([ranged, ranged], rel=1e-9)
    ratio = model.gain(parameters, range_mode=True) / model.gain(parameters)
    assert ratio == pytest.approx([(1 + 9 / gain) / (4 * (1 + 9 / (4 * gain)))] * 2, rel=1e-9)


def test_range_mode_settles_faster_by_the_feedback_factors():
    parameters = ideal()
    assert model.feedback_factor(parameters.gain5) == pytest.approx(1 / 9)
    assert model.feedback_factor(parameters.gain5, range_mode=True) == pytest.approx(4 / 9)
    assert model.settling_tau(parameters.gain5, range_mode=True) == pytest.approx(parameters.gain5.tau / 4)


# NOISE

def test_only_the_gain5_sampling_noise_is_left_when_everything_else_is_quiet():
    parameters = ideal()
    kt = model.BOLTZMANN * parameters.kelvin
    expected = math.sqrt(2 * kt * 5 * UNIT) / UNIT / 100
    assert model.sample_noise(parameters, count=20000) == pytest.approx(expected, rel=0.03)


def test_cds_sampling_noise_cancels_between_the_gain5_readings():
    parameters = ideal()
    parameters.gain5.sampling = [5 * UNIT * 1e6, 5 * UNIT * 1e6]
    parameters.gain5.feedback = [UNIT * 1e6, UNIT * 1e6]
    kt = model.BOLTZMANN * parameters.kelvin
    uncancelled = math.sqrt(kt / (2 * 20 * UNIT))
    assert model.sample_noise(parameters) < 1e-3 * uncancelled


# PARAMETER FILES

def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = ideal()
    model.save_parameters(parameters, path)
    loaded = model.load_parameters(path)
    assert loaded.cds.sampling == parameters.cds.sampling
    assert math.isnan(loaded.cds.reset_level)
    assert model.gain(loaded) == pytest.approx(model.gain(parameters))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="can't read"):
        model.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("case, message", [
    ("model_truncated.json", "not a parameter file"),
    ("model_garbled.json", "not a number"),
    ("model_one_side.json", "not one for each side"),
    ("model_no_gain5.json", "no entry gain5"),
])
def test_damaged_parameter_files_fail(case, message):
    with pytest.raises(ModelError, match=message):
        model.load_parameters(os.path.join(CASES, case))


# NETLIST READING

def test_values_with_spice_suffixes():
    assert model_bench.value("5f") == pytest.approx(5e-15)
    assert model_bench.value("1.00865e-15") == pytest.approx(1.00865e-15)
    assert model_bench.value("7.5k") == pytest.approx(7.5e3)
    assert model_bench.value("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        model_bench.value("abc")


def test_stage_capacitors_are_sorted_by_what_they_join():
    cells = model_bench.read_netlist(os.path.join(CASES, "model_stage.spice"))
    unit = {(9.85, 9.85, 1.0): UNIT}
    found = model_bench.capacitors(cells["alfos_cds"], unit)
    sorted_caps = model_bench.stage_capacitors(found, [("vgn", "inp", "outp"), ("vgp", "inn", "outn")],
                                               {"p1": -5.0})
    assert sorted_caps["sampling"] == pytest.approx([2 * UNIT + 1e-15, UNIT])
    assert sorted_caps["feedback"] == pytest.approx([UNIT, UNIT])
    assert sorted_caps["bridge"] == pytest.approx(3e-15)
    assert sorted_caps["parasitic"] == pytest.approx([12e-15, 10e-15])
    assert sorted_caps["clock_charge"] == pytest.approx([-10e-15, 0.0])
    assert sorted_caps["bank"] == [0.0, 0.0]


GAIN5_SIDES = [("groundn", "inp", "platep", "rangep"), ("groundp", "inn", "platen", "rangen")]


def test_range_bank_is_read_by_its_terminals():
    cells = model_bench.read_netlist(os.path.join(CASES, "model_gain5_bank.spice"))
    unit = {(9.85, 9.85, 1.0): UNIT}
    found = model_bench.capacitors(cells["alfos_gain5"], unit)
    sorted_caps = model_bench.stage_capacitors(found, GAIN5_SIDES, {})
    assert sorted_caps["sampling"] == pytest.approx([5 * UNIT, 5 * UNIT])
    assert sorted_caps["feedback"] == pytest.approx([UNIT, UNIT])
    assert sorted_caps["bank"] == pytest.approx([3 * UNIT + 2e-15, 3 * UNIT])
    assert sorted_caps["parasitic"] == pytest.approx([5e-15, 5e-15])


def test_missing_range_bank_fails():
    cells = model_bench.read_netlist(os.path.join(CASES, "model_gain5_bank.spice"))
    unit = {(9.85, 9.85, 1.0): UNIT}
    found = [cap for cap in model_bench.capacitors(cells["alfos_gain5"], unit) if "rangen" not in cap[:2]]
    with pytest.raises(MeasureError, match="no bank capacitor"):
        model_bench.stage_capacitors(found, GAIN5_SIDES, {})
