.subckt alfos_ota_fc VDD VSS INP INN OUTP OUTN CMC IB CMREF

* BIAS REFERENCE
XMPB IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17
XMPL1 CMREF IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=4 as=4 pd=17 ps=17
* cascode replica, so the reference diode sees the sinks' drain voltage
XMNRC CMREF ncas nref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=1 as=1 pd=5 ps=5
* W 2u as one sink finger: under the sign-off simulator settings a 2.2u finger left the
* CDS output common mode 52 mV high at tt
XMNR nref CMREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=1 as=1 pd=5 ps=5


* CASCODE BIAS
XMPL2 ncas IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
XMNB1 ncas ncas nstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=2 ad=2.5 as=2.5 pd=11 ps=11
* W 4u: ncas follows the sinks' overdrive as it grows at 125 C
XMNB2 nstack nstack VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=2 as=2 pd=9 ps=9
XMNL3 pcas CMREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* L 12u: puts the top sources near 1.4 V drain-source
XMPB2 pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* INPUT PAIR
* PMOS sources use L 4u because the L 2u bin of the 5 V PMOS draws microamps of substrate
* (impact-ionization) current at ff and 125 C, which upsets the current balance.
XMPT tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=20 ad=40 as=40 pd=170 ps=170
* W 200u L 1u: gm for noise, bulk on the tail for headroom
XMP1 foldn INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=20 ad=50 as=50 pd=210 ps=210
XMP2 foldp INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=20 ad=50 as=50 pd=210 ps=210

* FOLDING SINKS
* L 4u: flicker at 100 kHz. Half of each sink follows CMC.
XMNS1 foldn CMREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=4.5 as=4.5 pd=22.5 ps=22.5
XMNS2 foldn CMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=4.5 as=4.5 pd=22.5 ps=22.5
XMNS3 foldp CMREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=4.5 as=4.5 pd=22.5 ps=22.5
XMNS4 foldp CMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=4.5 as=4.5 pd=22.5 ps=22.5

* CASCODES
XMNC1 OUTN ncas foldn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=5 as=5 pd=21 ps=21
XMNC2 OUTP ncas foldp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=5 as=5 pd=21 ps=21
XMPC1 OUTN pcas ptopn VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=10 as=10 pd=42 ps=42
XMPC2 OUTP pcas ptopp VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=10 as=10 pd=42 ps=42

* TOP SOURCES
XMPS1 ptopn IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=8 ad=16 as=16 pd=68 ps=68
XMPS2 ptopp IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=8 ad=16 as=16 pd=68 ps=68

.ends alfos_ota_fc
