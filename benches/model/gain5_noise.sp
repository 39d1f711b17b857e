ALFOS model parameters: noise of the gain-5 stage in the amplifying phase
* The amplifying phase is held static, the OTA inputs get the 1 GH DC paths of the noise bench,
* and the input is driven by noiseless controlled sources.

.nodeset v(outp)={0.5*vdd} v(outn)={0.5*vdd}

* SUPPLY, BIAS AND STATIC PHASES
vdd vdd 0 {vdd}
ibias ib 0 10u
vcm2 vcm2 0 {0.5*vdd}
vpb pb 0 0
vpbb pbb 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}

* DIFFERENTIAL INPUT
vin in 0 dc 0 ac 1
einp inp 0 vol = '0.4*vdd + v(in)/2'
einn inn 0 vol = '0.4*vdd - v(in)/2'

* STAGE AND CONVERTER LOAD
xgain5 vdd 0 inp inn outp outn vcm2 pb pbb pr prb ib alfos_gain5
cloadp outp 0 2p
cloadn outn 0 2p

* DC PATHS
lgain5_p outp xgain5.groundn 1g
lgain5_n outn xgain5.groundp 1g

.control
set num_threads=1
noise v(outp, outn) vin dec 10 100k 1meg 1
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain5_noise.txt inoise_spectrum onoise_spectrum
.endc
