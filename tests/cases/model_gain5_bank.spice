* gain-5 stage with its range bank, devices renumbered as an extraction gives them
.subckt alfos_gain5 VDD VSS INP INN OUTP OUTN VCM2 pb pbb pr prb IB
X0 groundn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 groundn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 groundn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 groundn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 groundn INP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 groundp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 groundp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 groundp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X8 groundp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X9 groundp INN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X10 groundn platep sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X11 groundp platen sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X12 groundn rangep sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X13 groundn rangep sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X14 groundn rangep sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X15 rangen groundp sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X16 groundp rangen sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X17 groundp rangen sky130_fd_pr__cap_mim_m3_1 l=9.85
+ w=9.85
X18 rangep pr OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 as=1.5 pd=7 ps=7 w=3 l=0.5
C0 groundn VSS 5f
C1 groundp VSS 5f
C2 rangep groundn 2f
C3 rangep VSS 3f
.ends alfos_gain5
