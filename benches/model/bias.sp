ALFOS model parameters: plate current, sense switches and common-mode references
* The plate source drives a plate of four 7.5 kOhm arms at zero field through the spin matrix,
* held in orientation II. The OTA bias sinks sit at a PMOS diode's level.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vdd 0 ibias iplate vcm1 vcm2 ibcds ibamp alfos_bias
vibcds vdd ibcds 1.2
vibamp vdd ibamp 1.2

* SPIN MATRIX IN ORIENTATION II
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vbias1 bias1 0 0
vbias1b bias1b 0 {vdd}
vbias2 bias2 0 {vdd}
vbias2b bias2b 0 0
xspin vdd 0 iplate c1 c2 c3 c4 senp senn p1 p1b p2 p2b bias1 bias1b bias2 bias2b alfos_spin
r12 c1 c2 7.5k
r23 c2 c3 7.5k
r34 c3 c4 7.5k
r41 c4 c1 7.5k

* SENSE SWITCH PROBES
* The sense outputs have no other DC path, so each transfer resistance is one switch.
isensep senp c1 0
isensen senn c3 0

.control
set num_threads=1
op
* opposite contacts of the ring are 7.5 kOhm apart
let iplate = (v(c2) - v(c4))/7500
let plate_common = (v(senp) + v(senn))/2
let vcm1 = v(vcm1)
let vcm2 = v(vcm2)
print iplate plate_common vcm1 vcm2 > bias.txt
tf v(c1, senp) isensep
let ron_p = transfer_function
print ron_p > ron_p.txt
tf v(c3, senn) isensen
let ron_n = transfer_function
print ron_n > ron_n.txt
.endc
