* two-sided stage for the netlist reader
.subckt alfos_cds VDD VSS INP INN OUTP OUTN p1
X0 vgn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 vgn INP sky130_fd_pr__cap_mim_m3_1 l=9.85
+ w=9.85
X2 vgp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 vgn OUTP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 vgp OUTN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw0 INP vgn 1f
Cw1 vgn vgp 3f
Cw2 vgn VSS 10f
Cw3 p1 vgn 2f
Cw4 VSS vgp 10f
Cw5 OUTP VSS 40f
.ends alfos_cds
