.subckt alfos_spin VDD VSS IPLATE C1 C2 C3 C4 OUTP OUTN p1 p1b p2 p2b bias1 bias1b bias2 bias2b

* ORIENTATION I BIAS
* A bias pair closes only once the other orientation's sense switches are open, and opens only
* once the other bias pair has closed, so the plate current never flows into a held sense input.
xn_feed1 IPLATE bias1  C1  VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xp_feed1 IPLATE bias1b C1  VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xn_sink3 C3     bias1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xp_sink3 C3     bias1b VSS VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5

* ORIENTATION II BIAS
xn_feed2 IPLATE bias2  C2  VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xp_feed2 IPLATE bias2b C2  VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xn_sink4 C4     bias2  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=5 as=5 pd=21 ps=21
xp_sink4 C4     bias2b VSS VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5

* ORIENTATION I SENSE
* contacts sit near 0.75 V, so the NMOS carries the conduction
xn_sense2 C2 p1  OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=10 as=10 pd=42 ps=42 $ 84 to 108 Ohm over the corners
xp_sense2 C2 p1b OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_sense4 C4 p1  OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=10 as=10 pd=42 ps=42
xp_sense4 C4 p1b OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9

* ORIENTATION II SENSE
xn_sense1 C1 p2  OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=10 as=10 pd=42 ps=42
xp_sense1 C1 p2b OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_sense3 C3 p2  OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=20 nf=2 ad=10 as=10 pd=42 ps=42
xp_sense3 C3 p2b OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9

.ends alfos_spin
