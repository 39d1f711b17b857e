ALFOS model parameters: gain-5 OTA open-loop transfer inside the whole stage
* The amplifying phase is held static in the +/-50 mT range, with the converter's 2 pF on the
* outputs. A bench loop drives the virtual grounds about VCM2, where the autozero leaves them, so
* that the differential output follows the swept target. Inputs tied to the output common mode
* would close the positive common-mode path of autozero.

.nodeset v(outp)={0.5*vdd} v(outn)={0.5*vdd}

* SUPPLY, BIAS AND STATIC PHASES
vdd vdd 0 {vdd}
ibias ib 0 10u
vcm2 vcm2 0 {0.5*vdd}
vpb pb 0 0
vpbb pbb 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}

* INPUTS AT THE CDS OUTPUT COMMON MODE
vinp inp 0 {0.4*vdd}
vinn inn 0 {0.4*vdd}

* STAGE AND CONVERTER LOAD
xgain5 vdd 0 inp inn outp outn vcm2 pb pbb pr prb ib alfos_gain5
cloadp outp 0 2p
cloadn outn 0 2p

* DC PATHS
vtarget target 0 0
eloop id 0 vol = 'v(target) - (v(outp) - v(outn))'
egroundp xgain5.groundp 0 vol = 'v(vcm2) + v(id)/2'
egroundn xgain5.groundn 0 vol = 'v(vcm2) - v(id)/2'

.control
set num_threads=1
dc vtarget -1.2 1.2 0.025
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain5_open_loop.txt v(id) v(outp) v(outn) v(vcm2)
.endc
