* Flat extraction of a small made-up stage, in the form that Magic's ext2spice writes
.subckt flat VSS OUT IN VDD probe
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.29 ps=2.58 w=5 l=1
X1 VSS IN OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.725 ps=5.29 w=5 l=1
X2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.29 ps=2.58 w=5 l=1
X3 OUT a_n12_34# VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X4 OUT a_n12_34# VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725
+ ps=5.29 w=2 l=1
X5 probe OUT sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
C0 probe VSS 1.5f
.ends
