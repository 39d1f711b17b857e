"""Known answers of scripts/stage_netlist.py on a small made-up flat extraction."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(tmp_path, schematic="stage_schematic.sp", flat="stage_flat.spice"):
    target = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "stage_netlist.py"), "small",
                           os.path.join(CASES, flat), os.path.join(CASES, schematic), str(target)],
                          capture_output=True, text=True)
    return done, target


def devices(target):
    return [line.split() for line in open(target) if line[:1] in "xXcC"]


def test_parallel_fingers_merge_either_way_round(tmp_path):
    done, target = run(tmp_path)
    assert done.returncode == 0, done.stderr
    nfets = [words for words in devices(target) if "sky130_fd_pr__nfet_g5v0d10v5" in words]
    assert len(nfets) == 1
    settings = dict(word.split("=") for word in nfets[0][6:])
    assert nfets[0][1:5] == ["OUT", "IN", "VSS", "VSS"]
    assert float(settings["w"]) == 15 and settings["nf"] == "3"
    # X1 lies the other way round, so its source area adds to the drain side
    assert float(settings["ad"]) == pytest.approx(3 * 0.725)
    assert float(settings["as"]) == pytest.approx(3 * 0.29)


def test_fingers_of_another_width_stay_apart_and_names_are_mended(tmp_path):
    done, target = run(tmp_path)
    assert done.returncode == 0, done.stderr
    pfets = [words for words in devices(target) if "sky130_fd_pr__pfet_g5v0d10v5" in words]
    assert sorted(float(dict(w.split("=") for w in words[6:])["w"]) for words in pfets) == [2, 5]
    assert all(words[2] == "a_n12_34_" for words in pfets)
    assert ["C0", "probe", "VSS", "1.5f"] in devices(target)


def test_ports_take_the_schematic_order(tmp_path):
    done, target = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert ".subckt small VDD VSS IN OUT\n" in open(target).read()


def test_a_missing_port_fails_with_its_name(tmp_path):
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(".subckt small VDD VSS IN OUT EXTRA\n.ends small\n")
    done, target = run(tmp_path, schematic=str(schematic))
    assert done.returncode != 0
    assert "no port EXTRA" in done.stderr
    assert not target.exists()
