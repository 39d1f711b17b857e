import numpy as np
import pytest

from alfos.measure import PERIOD, TICK
from sweeps import common_mode


def offset_record(path, shift, periods=15):
    time = np.arange(0, periods * PERIOD, TICK / 8)
    position = np.mod(time, PERIOD) / TICK
    strobe = np.where((position >= 14) & (position < 15), 1.8, 0.0)
    common = 2.5 + np.where(time // PERIOD == 13, shift, 0.0)
    columns = {"time": time, "outp": common + 0.3, "outn": common - 0.3, "sample": strobe,
               "vh": np.full_like(time, 6e-3), "vcm2": np.full_like(time, 2.5)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("shift", [0.04, -0.04])
def test_common_mode_error_keeps_its_sign(tmp_path, monkeypatch, capsys, shift):
    offset_record(tmp_path / "offset.txt", shift)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    common_mode.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["common_mode_error_mv"]) == pytest.approx(1e3 * shift, abs=0.01)
    assert float(lines["common_mode_v"]) == pytest.approx(2.5 + shift / 2, abs=1e-4)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        common_mode.main()
