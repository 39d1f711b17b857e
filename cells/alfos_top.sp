.include alfos_bias.sp
.include alfos_spin.sp
.include alfos_clkgen.sp
.include alfos_cds.sp
.include alfos_gain5.sp

.subckt alfos_top VDD VDD18 VSS IBIAS C1 C2 C3 C4 SPIN AZC AZA RANGE OUTP OUTN
xbias VDD VSS IBIAS iplate vcm1 vcm2 ibcds ibamp alfos_bias
xclkgen VDD VDD18 VSS SPIN AZC AZA RANGE p1 p1b p2 p2b pa pab pb pbb pr prb bias1 bias1b bias2 bias2b alfos_clkgen
xspin VDD VSS iplate C1 C2 C3 C4 senp senn p1 p1b p2 p2b bias1 bias1b bias2 bias2b alfos_spin
xcds VDD VSS senp senn cdsp cdsn vcm1 p1 p1b p2 p2b pa pab ibcds alfos_cds

* Crossed at the gain-5 input so that the two inverting stages give +100.
xgain5 VDD VSS cdsn cdsp OUTP OUTN vcm2 pb pbb pr prb ibamp alfos_gain5

* ESTIMATED WIRE LOADS
cw_senp senp VSS 20f
cw_senn senn VSS 20f
cw_cdsp cdsp VSS 10f
cw_cdsn cdsn VSS 10f
cw_vcm1 vcm1 VSS 20f
cw_vcm2 vcm2 VSS 20f
cw_p1 p1 VSS 30f
cw_p1b p1b VSS 30f
cw_p2 p2 VSS 30f
cw_p2b p2b VSS 30f
cw_pa pa VSS 20f
cw_pab pab VSS 20f
cw_pb pb VSS 20f
cw_pbb pbb VSS 20f
cw_pr pr VSS 20f
cw_prb prb VSS 20f
cw_bias1 bias1 VSS 30f
cw_bias1b bias1b VSS 30f
cw_bias2 bias2 VSS 30f
cw_bias2b bias2b VSS 30f
.ends alfos_top
