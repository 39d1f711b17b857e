ALFOS model parameters: noise of the extracted CDS stage in the amplifying phase
* The amplifying phase is held static and the held nodes get the 1 GH DC paths of the noise
* bench. The input is driven by noiseless controlled sources, so the input-referred density is
* that of the OTA and the stage's switches alone. The model adds the plate.

.option noopiter gminsteps=200
.nodeset v(outp)={0.4*vdd} v(outn)={0.4*vdd} v(xcds.vgp)={0.4*vdd} v(xcds.vgn)={0.4*vdd}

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

* DIFFERENTIAL INPUT
vin in 0 dc 0 ac 1
einp inp 0 vol = '0.75 + v(in)/2'
einn inn 0 vol = '0.75 - v(in)/2'

* STAGE AND GAIN-5 SAMPLING CAPACITORS
xcds vdd 0 inp inn outp outn vcm1 p1 p1b p2 p2b pa pab ib alfos_cds
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC PATHS
lcds_p outp xcds.vgn 1g
lcds_n outn xcds.vgp 1g
ecmc cmc_dc 0 vol = 'v(xcds.cmref) - v(vcm1) + (v(outp) + v(outn))/2'
lcmc cmc_dc xcds.cmc 1g

.control
set num_threads=1
op
let cds_cm = (v(outp) + v(outn))/2 - v(vcm1)
print cds_cm > cds_noise_op.txt
noise v(outp, outn) vin dec 10 100k 1meg 1
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cds_noise.txt inoise_spectrum onoise_spectrum
.endc
