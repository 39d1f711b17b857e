import math
import os

import numpy as np
import pytest

from alfos import benches, measure
from alfos.measure import PERIOD, TICK, MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SYNTHETIC RECORDS

def strobe_record(values, vh, vcm2=2.5, step=TICK / 8):
    """A wrdata-like record whose strobe falls at the end of tick 14 of each period.

    values[k] is the differential output held from tick 8 of period k onwards.
    """
    periods = len(values)
    time = np.arange(0, periods * PERIOD + TICK, step)
    position = np.mod(time, PERIOD) / TICK
    index = np.minimum((time // PERIOD).astype(int), periods - 1)
    strobe = np.where((position >= 14) & (position < 15), 1.8, 0.0)
    differential = np.where(position >= 8, np.asarray(values)[index], 0.0)
    return {
        "time": time,
        "outp": vcm2 + differential / 2,
        "outn": vcm2 - differential / 2,
        "sample": strobe,
        "vh": np.full_like(time, vh),
        "vcm2": np.full_like(time, vcm2),
    }


def write_record(path, record):
    names = list(record)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(record[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# READING

@pytest.mark.parametrize("case, words", [
    ("empty.txt", "empty record"),
    ("truncated.txt", "has 3 fields"),
    ("garbled.txt", "not numeric"),
])
def test_bad_records_fail(case, words):
    with pytest.raises(MeasureError, match=words):
        measure.load_record(os.path.join(CASES, case), ["time", "outp", "outn", "sample", "vh"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        measure.load_record(str(tmp_path / "none.txt"), ["time"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column vcm2"):
        measure.load_record(os.path.join(CASES, "short_span.txt"), ["time", "vcm2"])


def test_record_cut_short_fails():
    record = measure.load_record(os.path.join(CASES, "short_span.txt"), ["time"])
    with pytest.raises(MeasureError, match="truncated"):
        measure.require_span(record["time"], 50e-6)


def test_post_script_fails_on_truncated_record(tmp_path, monkeypatch, capsys):
    text = open(os.path.join(CASES, "truncated.txt")).read()
    (tmp_path / "gain.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        benches.main(["benches", "gain"])
    assert stop.value.code == 1
    assert "has 3 fields" in capsys.readouterr().err


# SAMPLING AND OFFSET

def test_synthetic_record_gives_known_offset_and_gain():
    vh = 6.15e-3
    gain, offset = 100.0, 40e-6
    values = [gain * (vh + offset)] * 6
    record = strobe_record(values, vh)
    instants, samples = measure.sample_output(record, 0.9)
    assert np.allclose(instants, (np.arange(6) * 16 + 15) * TICK, atol=TICK / 8)
    assert np.allclose(samples / vh, gain * (1 + offset / vh))
    zero = strobe_record([gain * offset] * 6, 0.0)
    _, zero_samples = measure.sample_output(zero, 0.9)
    assert np.allclose(measure.referred(zero_samples, gain), offset)


def test_demodulate_separates_hall_and_offset():
    hall, offset = measure.demodulate(6.15e-3 + 4.36e-3, -6.15e-3 + 4.36e-3)
    assert hall == pytest.approx(6.15e-3)
    assert offset == pytest.approx(4.36e-3)


def test_inverted_phase_flips_the_sign():
    hall, offset = measure.demodulate(1e-3 + 4.36e-3, -1e-3 + 4.36e-3)
    hall_swapped, offset_swapped = measure.demodulate(-1e-3 + 4.36e-3, 1e-3 + 4.36e-3)
    assert hall_swapped == pytest.approx(-hall)
    assert offset_swapped == pytest.approx(offset)
    record = strobe_record([4e-3] * 5, 0.0)
    inverted = dict(record, outp=record["outn"], outn=record["outp"])
    _, straight = measure.sample_output(record, 0.9)
    _, flipped = measure.sample_output(inverted, 0.9)
    assert np.allclose(flipped, -straight)
    assert straight[0] == pytest.approx(4e-3)


def test_referred_rejects_zero_gain():
    with pytest.raises(MeasureError):
        measure.referred([1.0], 0.0)


# WORST-CASE PICKS

@pytest.mark.parametrize("values, expected", [
    ([30e-6, -80e-6], -80e-6),
    ([-80e-6, 30e-6], -80e-6),
    ([-30e-6, 80e-6], 80e-6),
    ([80e-6, -30e-6], 80e-6),
    ([1.0, 2.0, 3.0], 3.0),
    ([3.0, 2.0, 1.0], 3.0),
])
def test_worst_keeps_the_largest_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


def test_chain_error_picks_the_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    vh = 6.15e-3
    for first, second in ((1.0, 3.0), (3.0, 1.0)):
        values = [0.0] * 19
        for period in range(4, 19):
            field = -1 if period < 9 else (0 if period < 14 else 1)
            values[period] = 100 * field * vh
        values[7] += first * 1e-2 * 100 * vh
        values[17] -= second * 1e-2 * 100 * vh
        record = strobe_record(values, vh)
        field_of = np.where(record["time"] < 45e-6, -1.0, np.where(record["time"] < 70e-6, 0.0, 1.0))
        record["vh"] = field_of * vh
        write_record(tmp_path / "chain.txt", {k: record[k] for k in ("time", "outp", "outn", "sample", "vh")})
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        benches.main(["benches", "chain"])
        printed = capsys.readouterr().out
        assert f"error_pct = {max(first, second):.4f}" in printed


# REJECTION

def test_sine_fit_recovers_a_known_ripple():
    instants = 20e-6 + np.arange(20) * PERIOD + 15 * TICK
    values = 1e-3 + 5e-5 * np.sin(2 * math.pi * 10e3 * instants + 0.3)
    amplitude, phase, mean = measure.sine_fit(instants, values, 10e3)
    assert amplitude == pytest.approx(5e-5, rel=1e-6)
    assert mean == pytest.approx(1e-3, rel=1e-6)
    assert measure.rejection_db(0.05, 100 * amplitude / 100) == pytest.approx(60.0, abs=1e-6)


def test_sine_fit_needs_points():
    with pytest.raises(MeasureError):
        measure.sine_fit([0, 1, 2], [0, 1, 0], 1.0)


def test_rejection_of_a_doubled_response_drops_6_db():
    assert measure.rejection_db(0.05, 1e-4) - measure.rejection_db(0.05, 2e-4) == pytest.approx(6.0206, abs=1e-3)


# SETTLING

def memoryless_readout(instants, step_time, ramp=1e-6, origin=0.0):
    """Output of a CDS readout with no memory: orientation I read at tick 7, II at tick 15."""
    def field(t):
        return np.clip((t - step_time) / ramp, 0, 1)
    start = origin + np.floor((instants - origin) / PERIOD) * PERIOD
    reading_a = field(start + 7 * TICK)
    reading_b = field(np.minimum(instants, start + 15 * TICK))
    return 50 * (reading_a + reading_b)


@pytest.mark.parametrize("rate", [1 / TICK, 1 / PERIOD])
def test_memoryless_step_settles_in_two_periods_at_either_rate(rate):
    origin = 0.0
    step_time = 5 * PERIOD + 10 * TICK
    instants = np.arange(4 * PERIOD + 15 * TICK, 10 * PERIOD, 1 / rate)
    values = memoryless_readout(instants, step_time)
    assert measure.settle_periods(instants, values, step_time, 100.0, 1.0, origin) == 2


def test_slow_step_counts_more_periods():
    step_time = 5 * PERIOD + 10 * TICK
    instants = (np.arange(4, 12) * 16 + 15) * TICK
    values = memoryless_readout(instants, step_time)
    values = np.where(instants > step_time, 100 - 40 * np.exp(-(instants - step_time) / PERIOD), values)
    assert measure.settle_periods(instants, values, step_time, 100.0, 1.0) == 5


def test_unsettled_record_fails():
    instants = (np.arange(4, 8) * 16 + 15) * TICK
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_periods(instants, [0, 0, 50, 80], 5 * PERIOD, 100.0, 1.0)


# CDS STAGE GAIN

def stage_record(gain, hall=6.15e-3, offset=0.0, common=2.0):
    """Stage output of gain x (+hall) up to period 4 and gain x (-hall) after, plus an output offset."""
    values = [gain * (hall if period < 5 else -hall) + offset for period in range(9)]
    record = strobe_record(values, 0.0, vcm2=common)
    record["hall"] = np.where(record["time"] < 5 * PERIOD, hall, -hall)
    record["vcm1"] = np.full_like(record["time"], 2.0)
    return {name: record[name] for name in ("time", "outp", "outn", "sample", "hall", "vcm1")}


@pytest.mark.parametrize("gain, offset", [(20.0, 0.0), (10.0, 0.0), (-20.0, 0.0), (20.0, 2e-3)])
def test_stage_gain_and_offset(tmp_path, monkeypatch, capsys, gain, offset):
    write_record(tmp_path / "cds_gain.txt", stage_record(gain, offset=offset))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benches.main(["benches", "cds_gain"])
    printed = capsys.readouterr().out
    assert f"gain_vv = {gain:.4f}" in printed
    assert f"offset_uv = {1e6 * offset / gain:.3f}" in printed


def test_stage_with_dead_common_mode_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "cds_gain.txt", stage_record(20.0, common=4.9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        benches.main(["benches", "cds_gain"])
    assert "output common mode" in capsys.readouterr().err


def test_stage_record_missing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        benches.main(["benches", "cds_gain"])
    assert "no record" in capsys.readouterr().err


# GAIN-5 STAGE GAIN

def gain5_record(gain, range_gain, step=0.1, common=2.5):
    """Stage input of +step, then -step, from period 5 and again from period 8 and 11, output -gain x input."""
    signs = [1 if period < 5 or 8 <= period < 11 else -1 for period in range(13)]
    inputs = [step * sign for sign in signs]
    values = [-(gain if period < 8 else range_gain) * inputs[period] for period in range(13)]
    record = strobe_record(values, 0.0, vcm2=common)
    index = np.minimum((record["time"] // PERIOD).astype(int), 12)
    record["inp"] = 2.0 + np.asarray(inputs)[index] / 2
    record["inn"] = 2.0 - np.asarray(inputs)[index] / 2
    record["vcm2"] = np.full_like(record["time"], 2.5)
    return {name: record[name] for name in ("time", "outp", "outn", "inp", "inn", "sample", "vcm2")}


def test_gain5_stage_gives_both_gains(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "gain5_gain.txt", gain5_record(5.0, 1.25))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benches.main(["benches", "gain5_gain"])
    printed = capsys.readouterr().out
    assert "gain_vv = 5.0000" in printed
    assert "range_gain_vv = 1.2500" in printed


def test_gain5_stage_wired_the_wrong_way_reads_negative(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "gain5_gain.txt", gain5_record(-5.0, -1.25))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benches.main(["benches", "gain5_gain"])
    assert "gain_vv = -5.0000" in capsys.readouterr().out


def test_gain5_stage_with_dead_common_mode_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "gain5_gain.txt", gain5_record(5.0, 1.25, common=0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        benches.main(["benches", "gain5_gain"])
    assert "output common mode" in capsys.readouterr().err


def test_gain5_record_cut_short_fails(tmp_path, monkeypatch, capsys):
    record = gain5_record(5.0, 1.25)
    short = {name: values[record["time"] < 40e-6] for name, values in record.items()}
    write_record(tmp_path / "gain5_gain.txt", short)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        benches.main(["benches", "gain5_gain"])
    assert "truncated" in capsys.readouterr().err


# START-UP

def startup_record(distance, hall=6.15e-3, steady=1.98):
    """Settled output from period 5, the first strobe, and a CDS common mode off by distance up to period 6."""
    record = strobe_record([100 * hall] * 23, hall)
    record["sample"][record["time"] < 5 * PERIOD] = 0.0
    common = np.where(record["time"] < 6 * PERIOD, steady + distance, steady)
    record["xtop.cdsp"] = common + 0.05
    record["xtop.cdsn"] = common - 0.05
    return record


@pytest.mark.parametrize("distance", [12.5e-3, -3e-3, 0.0])
def test_startup_common_mode_at_the_first_strobe(tmp_path, monkeypatch, capsys, distance):
    write_record(tmp_path / "startup.txt", startup_record(distance))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benches.main(["benches", "startup"])
    printed = capsys.readouterr().out
    assert f"cm_distance_mv = {1e3 * abs(distance):.3f}" in printed
    assert printed.count("settle_periods = ") == 2


def test_startup_without_the_cds_outputs_fails(tmp_path, monkeypatch, capsys):
    record = startup_record(0.0)
    del record["xtop.cdsn"]
    write_record(tmp_path / "startup.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        benches.main(["benches", "startup"])
    assert "xtop.cdsn" in capsys.readouterr().err


# RANGE LEVEL

@pytest.mark.parametrize("levels, expected", [((0.0, 0.0), benches.CHAIN_GAIN), ((1.8, 1.8), benches.RANGE_GAIN)])
def test_nominal_gain_follows_the_range_level(levels, expected):
    record = strobe_record([0.1] * 8, 1e-3)
    record["range"] = np.where(record["time"] < 4 * PERIOD, levels[0], levels[1])
    found = benches.samples_by_period(record, range(2, 8))
    assert benches.nominal_gain(record, found, range(2, 8)) == expected


def test_nominal_gain_fails_when_the_range_changes():
    record = strobe_record([0.1] * 8, 1e-3)
    record["range"] = np.where(record["time"] < 4 * PERIOD, 0.0, 1.8)
    found = benches.samples_by_period(record, range(2, 8))
    with pytest.raises(MeasureError, match="range changes"):
        benches.nominal_gain(record, found, range(2, 8))
