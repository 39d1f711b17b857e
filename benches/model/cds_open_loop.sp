ALFOS model parameters: CDS OTA open-loop transfer inside the extracted stage
* The amplifying phase is held static. A bench loop drives the virtual grounds about VCM1, where
* the autozero leaves them, so that the differential output follows the swept target, and the
* sweep reads the OTA input that each output needs with the drawn stage around it. Sweeping the
* input instead drives the OTA into its rails within a few tens of microvolts. The CMFB hold
* node gets the DC path of the noise bench.

.option noopiter gminsteps=200
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd}

* SUPPLY, BIAS AND STATIC PHASES
vdd vdd 0 {vdd}
ibias ib 0 10u
vcm1 vcm1 0 {0.4*vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vpa pa 0 0
vpab pab 0 {vdd}

* INPUTS AT THE PLATE COMMON MODE
vinp inp 0 0.75
vinn inn 0 0.75

* STAGE AND GAIN-5 SAMPLING CAPACITORS
xcds vdd 0 inp inn outp outn vcm1 p1 p1b p2 p2b pa pab ib alfos_cds
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC PATHS
vtarget target 0 0
eloop id 0 vol = 'v(target) - (v(outp) - v(outn))'
evgp xcds.vgp 0 vol = 'v(vcm1) + v(id)/2'
evgn xcds.vgn 0 vol = 'v(vcm1) - v(id)/2'
ecmc cmc_dc 0 vol = 'v(xcds.cmref) - v(vcm1) + (v(outp) + v(outn))/2'
rcmc cmc_dc xcds.cmc 1

.control
set num_threads=1
dc vtarget -0.64 0.64 0.02
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cds_open_loop.txt v(id) v(outp) v(outn) v(vcm1) v(xcds.cmc)
.endc
