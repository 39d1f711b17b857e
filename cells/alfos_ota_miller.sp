.subckt alfos_ota_miller VDD VSS INP INN OUTP OUTN VCM2 IB drivep driven

* BIAS REFERENCE
xbias IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62

* FIRST STAGE
* Tail, sense tails and CMFB mirrors are repeated units, so the load current that
* the CMFB must supply is fixed by unit counts and the common mode stays near VCM2.
* L 3u: in autozero the tail conductance feeds the common mode back positively
xtail1 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xtail2 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xtail3 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xtail4 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xtail5 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xtail6 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xinputp drivep INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=25 as=25 pd=105 ps=105
xinputn driven INN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=25 as=25 pd=105 ps=105
* L 4u: gain and flicker
xloadp1 drivep cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadp2 drivep cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadp3 drivep cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadp4 drivep cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadp5 drivep cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadn1 driven cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadn2 driven cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadn3 driven cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadn4 driven cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xloadn5 driven cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11

* RESTART SOURCES
* These 2.6 uA sources give the first-stage outputs a pull-up that the CMFB cannot
* switch off. With the input pair cut off at a rail, the output stage still turns
* on and the common-mode loop pulls the outputs and the shorted inputs back.
* L 4u: keeps the first-stage output resistance high
xrestartp drivep IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=4 ad=5 as=5 pd=22 ps=22
xrestartn driven IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=4 ad=5 as=5 pd=22 ps=22

* OUTPUT STAGE
xdrivep OUTP drivep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=10 as=10 pd=44 ps=44
xdriven OUTN driven VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=8 ad=10 as=10 pd=44 ps=44
* L 1u: near L 2u this kit's 5 V PMOS shows up to 12% impact-ionization current at high Vsd
xsourcep OUTP IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=140 l=1 nf=28 ad=35 as=35 pd=154 ps=154
xsourcen OUTN IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=140 l=1 nf=28 ad=35 as=35 pd=154 ps=154

* MILLER COMPENSATION
xzerop drivep zerop VSS sky130_fd_pr__res_high_po w=0.69 l=7
xzeron driven zeron VSS sky130_fd_pr__res_high_po w=0.69 l=7
xmillerp zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xmillern zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* COMMON-MODE FEEDBACK
xsensetailoutp sourceoutp IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xsensetailrefp sourcerefp IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xsensetailoutn sourceoutn IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xsensetailrefn sourcerefn IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 nf=4 ad=15 as=15 pd=62 ps=62
xsenseoutp cmfb OUTP sourceoutp VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xsenserefp cmref VCM2 sourcerefp VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xsenseoutn cmfb OUTN sourceoutn VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xsenserefn cmref VCM2 sourcerefn VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
* Split tails and a degeneration resistor widen the linear range of each sense
* pair, so the common mode holds at large output swing.
xdegeneratep sourceoutp sourcerefp VSS sky130_fd_pr__res_high_po w=0.35 l=160
xdegeneraten sourceoutn sourcerefn VSS sky130_fd_pr__res_high_po w=0.35 l=160
xcmfbdiode1 cmfb cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xcmfbdiode2 cmfb cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xcmfbdiode3 cmfb cmfb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xcmrefdiode1 cmref cmref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xcmrefdiode2 cmref cmref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
xcmrefdiode3 cmref cmref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11

.ends alfos_ota_miller
