import pytest

from alfos import benches
from alfos.measure import MeasureError

TOP = """* deck
xtop vdd vdd18 0 ibias c1 c2 c3 c4 spin az_cds az_amp range outp outn alfos_top
.subckt alfos_top VDD VDD18 VSS IBIAS C1 C2 C3 C4 SPIN AZC AZA RANGE OUTP OUTN
xspin VDD VSS iplate C1 C2 C3 C4 senp senn p1 p1b p2 p2b bias1 bias1b bias2 bias2b alfos_spin
.ends alfos_top
"""

# An extraction draws each finger as a device of its own, in either direction, named by number.
EXTRACTED = """.subckt alfos_spin VDD VSS IPLATE C1 C2 C3 C4 OUTP OUTN p1 p1b p2 p2b bias1 bias1b bias2 bias2b
X0 C1 p2 OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=5 pd=21 ps=21 w=10 l=0.5
X1 OUTP p2 C1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=5 pd=21 ps=21 w=10 l=0.5
X2 C3 p2 OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=5 pd=21 ps=21 w=10 l=0.5
+ m=1
X3 OUTN p2 C3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=5 pd=21 ps=21 w=10 l=0.5
X4 C2 p1 OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 as=5 pd=21 ps=21 w=10 l=0.5
X5 C1 p2b OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2 as=2 pd=9 ps=9 w=4 l=0.5
.ends alfos_spin
"""


def write(tmp_path, spin):
    deck, cells = tmp_path / "run.sp", tmp_path / "cells.spice"
    deck.write_text(TOP)
    cells.write_text(spin)
    return [str(deck), str(cells)]


def test_extracted_fingers_are_found_by_terminals(tmp_path):
    found = benches.sense_switch_fingers(write(tmp_path, EXTRACTED))
    assert found == [f"m.xtop.xspin.x{n}.msky130_fd_pr__nfet_g5v0d10v5" for n in (0, 1, 2, 3)]


def test_missing_switch_fails(tmp_path):
    spin = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X2", "X3", "+")))
    with pytest.raises(MeasureError, match="between c3 and xtop.senn"):
        benches.sense_switch_fingers(write(tmp_path, spin))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        benches.sense_switch_fingers([str(tmp_path / "run.sp")])
