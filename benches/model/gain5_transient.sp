ALFOS model parameters: gain-5 stage in its running phases
* The input is the CDS output as the chain gives it: VCM1 as common mode, a differential step
* that settles with 100 ns edges after the spin edge and falls back when the CDS autozero closes.
* Periods 0 and 1 warm up at zero, then the step is +full scale, -full scale and +half scale.
* The record gives the closed-loop gain, the output step when pb opens and the settling.

.param tick = 312.5n
.param period = {16*tick}
.param gap = 15n
.param edge = 3n
.param step = 123m

* SUPPLY AND BIAS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100n
ibias ib 0 10u
vcm2 vcm2_src 0 {0.5*vdd}
rvcm2 vcm2_src vcm2 25k
xcvcm2 vcm2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* PHASES
vpb pb_src 0 pulse({vdd} 0 {7*tick} {edge} {edge} {period - 6*tick - edge} {period})
vpbb pbb_src 0 pulse(0 {vdd} {7*tick} {edge} {edge} {period - 6*tick - edge} {period})
rpb pb_src pb 200
rpbb pbb_src pbb 200
* pr low: the bank's plates stay on VCM2. Sources straight on the bank switches' gates stopped
* the transient at 10 us with 'timestep too small', so they get the 200 Ohm of the other phases.
vpr pr_src 0 0
vprb prb_src 0 {vdd}
rpr pr_src pr 200
rprb prb_src prb 200

* CDS OUTPUT
vamplitude amplitude 0 pwl(0 0 {2*period} 0 {2*period + 1n} {step} {3*period} {step} {3*period + 1n} {-step}
+ {4*period} {-step} {4*period + 1n} {step/2})
vwindow window 0 pulse(0 1 {8*tick + gap} 100n 100n {9*tick - gap - 100n} {period})
binp sourcep 0 v = '0.4*vdd + v(amplitude)*v(window)/2'
binn sourcen 0 v = '0.4*vdd - v(amplitude)*v(window)/2'
rsourcep sourcep inp 200
rsourcen sourcen inn 200

* STAGE AND CONVERTER LOAD
xgain5 vdd 0 inp inn outp outn vcm2 pb pbb pr prb ib alfos_gain5
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save outp outn sourcep sourcen vcm2
tran 2n 25u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain5_transient.txt outp outn sourcep sourcen vcm2
.endc
