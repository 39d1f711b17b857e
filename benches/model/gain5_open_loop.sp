ALFOS model parameters: gain-5 OTA open-loop transfer
* The OTA alone with the converter's 2 pF on its outputs. A bench loop drives its inputs about
* VCM2, where the autozero leaves them, so that the differential output follows the swept target.
* Inputs tied to the output common mode would close the positive common-mode path of autozero.

.nodeset v(outp)={0.5*vdd} v(outn)={0.5*vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ib 0 10u
vcm2 vcm2 0 {0.5*vdd}

* INPUTS
vtarget target 0 0
eloop id 0 vol = 'v(target) - (v(outp) - v(outn))'
einp inp 0 vol = 'v(vcm2) + v(id)/2'
einn inn 0 vol = 'v(vcm2) - v(id)/2'

* OTA AND CONVERTER LOAD
xota vdd 0 inp inn outp outn vcm2 ib alfos_ota_miller
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
dc vtarget -1.2 1.2 0.025
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain5_open_loop.txt v(id) v(outp) v(outn) v(vcm2)
.endc
