ALFOS input-referred noise at 100 kHz, amplifying phase frozen, plate included
* An estimate from .noise: ngspice has no periodic noise analysis, so sampled kT/C noise is not in it.
* The phases are held in the p2 state by static sequencer levels. Every charge-held node gets a
* DC-only path through a 1 GH inductor to the state that a settled transient reaches, so the
* operating point is that of the running chain while the paths are open at 100 kHz.

.include ../cells/alfos_top.sp
.include plate.sp

* Plain gmin stepping fails here, and ngspice's transient fallback leaves the 1 GH paths open,
* so the operating point is found by gmin steps and source stepping alone. Which settings
* converge differs between corners, so the control section tries two more.
.option noopiter gminsteps=200

* SUPPLIES AND STATIC PHASES
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ibias ibias 0 10u
vspin spin 0 {vdd18}
vazc az_cds 0 0
vaza az_amp 0 0
vrange range 0 0

* PLATE
vfield field 0 dc 0 ac 1
vofs ofs 0 1
xplate c1 c2 c3 c4 field ofs vh alfos_plate
cwell1 c1 0 0.3p
cwell2 c2 0 0.3p
cwell3 c3 0 0.3p
cwell4 c4 0 0.3p

* CHAIN AND CONVERTER LOAD
xtop vdd vdd18 0 ibias c1 c2 c3 c4 spin az_cds az_amp range outp outn alfos_top
cloadp outp 0 2p
cloadn outn 0 2p

* DC PATHS
* The virtual grounds follow their outputs as in autozero. The CDS hold capacitor keeps
* cmref - VCM1 across it, which the refresh capacitor copies every period.
lcds_p xtop.cdsp xtop.xcds.vgn 1g
lcds_n xtop.cdsn xtop.xcds.vgp 1g
ecmc cmc_dc 0 vol = 'v(xtop.xcds.cmref) - v(xtop.vcm1) + (v(xtop.cdsp) + v(xtop.cdsn))/2'
lcmc cmc_dc xtop.xcds.cmc 1g
lgain5_p outp xtop.xgain5.groundn 1g
lgain5_n outn xtop.xgain5.groundp 1g

* SWITCH RESISTANCE PROBE
* A zero current source across the closed sense switch of C1. The transfer resistance from it
* at the same operating point is the switch resistance, because senp has no other DC path.
isense xtop.senp c1 0

.control
set num_threads=1
op
let cds_cm = (v(xtop.cdsp) + v(xtop.cdsn))/2 - v(xtop.vcm1)
let gain5_cm = (v(outp) + v(outn))/2 - v(xtop.vcm2)
if abs(cds_cm) > 0.05 | abs(gain5_cm) > 0.05
  echo "noise: operating point off, trying a junction gmin of 1e-10"
  option gmin=1e-10
  op
  let cds_cm = (v(xtop.cdsp) + v(xtop.cdsn))/2 - v(xtop.vcm1)
  let gain5_cm = (v(outp) + v(outn))/2 - v(xtop.vcm2)
end
if abs(cds_cm) > 0.05 | abs(gain5_cm) > 0.05
  echo "noise: operating point still off, trying itl1=500 itl6=500"
  option gmin=1e-12 itl1=500 itl6=500
  op
  let cds_cm = (v(xtop.cdsp) + v(xtop.cdsn))/2 - v(xtop.vcm1)
  let gain5_cm = (v(outp) + v(outn))/2 - v(xtop.vcm2)
end
print cds_cm gain5_cm
if abs(cds_cm) > 0.05
  echo "noise: CDS output common mode off its reference, so the operating point is not the running one"
  quit 1
end
if abs(gain5_cm) > 0.05
  echo "noise: gain-5 output common mode off its reference, so the operating point is not the running one"
  quit 1
end
let iplate = abs(i(v.xplate.v23) - i(v.xplate.v12))
let hall_per_tesla = 615 * iplate
print iplate > plate_current.txt
set hall_per_tesla = $&hall_per_tesla

* The first point of the sweep is 100 kHz. The KLU solver would break .noise, so the default stays.
noise v(outp, outn) vfield dec 10 100k 1meg 1
* The spectrum is the plot before the integrated one that .noise leaves current.
setplot previous
let noise_noise_only_nv = inoise_spectrum[0] * $hall_per_tesla * 1e9
print noise_noise_only_nv
set wr_singlescale
set wr_vecnames
wrdata contributions.txt all

tf v(c1, xtop.senp) isense
let ron_sense = transfer_function
print ron_sense > sense_switch.txt
.endc
.end
