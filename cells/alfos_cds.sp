.include alfos_ota_fc.sp

.subckt alfos_cds VDD VSS INP INN OUTP OUTN VCM1 p1 p1b p2 p2b pa pab IB

* AMPLIFIER
Xota VDD VSS vgp vgn OUTP OUTN cmc IB cmref alfos_ota_fc

* SAMPLING CAPACITORS
* Top plates face the virtual grounds, which keeps the bottom-plate parasitic off them.
XCSP1 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP2 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP3 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP4 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP5 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP6 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP7 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP8 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP9 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP10 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP11 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP12 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP13 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP14 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP15 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP16 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP17 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP18 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP19 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSP20 vgn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN1 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN2 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN3 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN4 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN5 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN6 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN7 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN8 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN9 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN10 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN11 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN12 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN13 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN14 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN15 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN16 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN17 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN18 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN19 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSN20 vgp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* FEEDBACK CAPACITORS
XCFP1 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCFP2 vgn OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCFN1 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCFN2 vgp OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* AUTOZERO SWITCHES
* NMOS at 1u: its drain junction sets the virtual-ground leakage at 125 C
XMAZNP OUTP pa vgn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMAZPP OUTP pab vgn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XMAZNN OUTN pa vgp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMAZPN OUTN pab vgp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=9 ps=9

* COMMON-MODE FEEDBACK
* Cr is four times Cc, so a common-mode error falls to a fifth every period.
XCCP cmc OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCCN cmc OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRP1 crcp crop sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRP2 crcp crop sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRP3 crcp crop sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRP4 crcp crop sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRN1 crcn cron sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRN2 crcn cron sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRN3 crcn cron sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCRN4 crcn cron sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* refresh on p1
XMR1NP crop p1 VCM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR1PP crop p1b VCM1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR1NN cron p1 VCM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR1PN cron p1b VCM1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR3P crcp p1 cmref VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR3N crcn p1 cmref VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* share on p2
XMR2NP crop p2 OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR2PP crop p2b OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR2NN cron p2 OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR2PN cron p2b OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR4P crcp p2 cmc VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XMR4N crcn p2 cmc VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3

.ends alfos_cds
