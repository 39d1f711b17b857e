import os

import numpy as np
import pytest

from alfos import compensation
from alfos.compensation import TEMPERATURES, CompensationError

HALL_27 = 6.15e-3              # V_H at 50 mT, 200 uA, S_V = 0.082 /T, 7.5 kOhm
SENSOR_SLOPE = 0.18e-3         # V/K, about the drawn sensor's slope at a gain of 1


def linear_plate(alpha, gain=100.0):
    """An ideal chain on a plate whose sensitivity is linear in temperature, and a linear sensor."""
    signs = np.array([1.0, 1.0, -1.0, -1.0])
    return {t: (gain * HALL_27 * (1 + alpha * (t - 27)) * signs, SENSOR_SLOPE * (t + 273.15)) for t in TEMPERATURES}


@pytest.mark.parametrize("alpha", compensation.ALPHAS)
def test_linear_plate_is_compensated(alpha):
    _, before, after = compensation.compensation(linear_plate(alpha))
    for t in TEMPERATURES:
        assert abs(after[t]) < 0.05, (t, after[t])
    if alpha:
        assert before[-40] < -0.9 * 67 * 1e2 * alpha


def sensor_logs(replaced=None):
    """run.log text of each temperature, a reading near the drawn sensor's, with some lines replaced."""
    logs = {t: f"vt_mv = {54 + 0.18 * t}" for t in TEMPERATURES}
    logs.update(replaced or {})
    return logs


def write_sensor_runs(folder, values):
    for t, text in values.items():
        run = os.path.join(folder, f"tt_temp_{t}")
        os.makedirs(run)
        with open(os.path.join(run, "run.sp"), "w") as handle:
            handle.write(f"title\n.temp {t}\n.end\n")
        with open(os.path.join(run, "run.log"), "w") as handle:
            handle.write(f"Circuit: title\n{text}\n")


def test_sensor_runs_are_read(tmp_path):
    write_sensor_runs(tmp_path, sensor_logs())
    sensor = compensation.read_sensor(str(tmp_path))
    assert sensor[85] == pytest.approx(1e-3 * (54 + 0.18 * 85))


def test_garbled_sensor_reading_fails(tmp_path):
    write_sensor_runs(tmp_path, sensor_logs({0: "vt_mv = 5x.2"}))
    with pytest.raises(CompensationError, match=r"tt_temp_0.*run\.log: '5x\.2' is not a number"):
        compensation.read_sensor(str(tmp_path))


def test_sensor_run_without_reading_fails(tmp_path):
    write_sensor_runs(tmp_path, sensor_logs({125: "run simulation(s) aborted"}))
    with pytest.raises(CompensationError, match=r"tt_temp_125.*0 lines match"):
        compensation.read_sensor(str(tmp_path))


def test_missing_temperature_fails(tmp_path):
    logs = sensor_logs()
    del logs[85]
    write_sensor_runs(tmp_path, logs)
    with pytest.raises(CompensationError, match="no sensor output at 85 C"):
        compensation.read_sensor(str(tmp_path))


def test_missing_model_runs_fail(tmp_path):
    with pytest.raises(CompensationError, match="no run folder with a parameters.json"):
        compensation.read_parameters(str(tmp_path))


def test_garbled_parameter_file_fails(tmp_path):
    run = tmp_path / "tt_temp_27"
    run.mkdir()
    (run / "parameters.json").write_text('{"corner": "tt", "temperature": 27, "plate": ')
    with pytest.raises(CompensationError, match=r"parameters\.json: not a parameter file"):
        compensation.read_parameters(str(tmp_path))


def test_command_reports_a_missing_input(tmp_path, capsys):
    assert compensation.main([str(tmp_path / "model"), str(tmp_path / "sensor"), str(tmp_path / "out.png")]) == 1
    assert "compensation:" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
