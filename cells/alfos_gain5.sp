.include alfos_ota_miller.sp

.subckt alfos_gain5 VDD VSS INP INN OUTP OUTN VCM2 pb pbb pr prb IB

* AMPLIFIER
* The first-stage outputs come up to this level for the loop bench's injection.
xota VDD VSS groundp groundn OUTP OUTN VCM2 IB drivep driven alfos_ota_miller

* SAMPLING CAPACITORS
xsamplep1 groundn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplep2 groundn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplep3 groundn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplep4 groundn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplep5 groundn INP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplen1 groundp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplen2 groundp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplen3 groundp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplen4 groundp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsamplen5 groundp INN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* FEEDBACK CAPACITORS
xfeedbackp groundn platep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xfeedbackn groundp platen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* RANGE BANK
* Three more Cf2 units per side. Their output plates sit on VCM2 in the +/-50 mT range
* and join the output while pr is high, for a stage gain of 5/4.
xbankp1 groundn rangep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbankp2 groundn rangep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbankp3 groundn rangep sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbankn1 groundp rangen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbankn2 groundp rangen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbankn3 groundp rangen sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* AUTOZERO SWITCHES
xzeronp groundn pb OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xzeropp groundn pbb OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xzeronn groundp pb OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xzeropn groundp pbb OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* PLATE SWITCHES
* When pb falls the plate sits at VCM2, so the gate thresholds open the reset
* switch before the output switch closes.
xresetnp platep pb VCM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xresetpp platep pbb VCM2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xresetnn platen pb VCM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xresetpn platen pbb VCM2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xclosenp platep pbb OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xclosepp platep pb OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xclosenn platen pbb OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xclosepn platen pb OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* BANK SWITCHES
* The output switches are three plate switches wide for three units, so the bank's
* series zero stays far above the loop's bandwidth.
xrangeresetnp rangep prb VCM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xrangeresetpp rangep pr VCM2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xrangeresetnn rangen prb VCM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xrangeresetpn rangen pr VCM2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xrangeclosenp rangep pr OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
xrangeclosepp rangep prb OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
xrangeclosenn rangen pr OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
xrangeclosepn rangen prb OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13

.ends alfos_gain5
