ALFOS model parameters: extracted CDS stage in its running phases
* The plate is its Thevenin equivalent between the sense contacts and the gain-5 stage is its
* sampling capacitors. Periods 0 and 1 warm up at zero field, then the Hall voltage is +full scale,
* -full scale and +half scale. The record gives the closed-loop gain from the gain-5 reference
* instant to the sample, the output step when pa opens and the settling after the spin edge.

.param tick = 312.5n
.param period = {16*tick}
.param gap = 15n
.param edge = 3n
.param hall = 6.15m
.param plate_offset = 4.36m
.param plate_common = 0.75

* SUPPLY AND BIAS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100n
ibias ib 0 10u
vcm1 vcm1_src 0 {0.4*vdd}
rvcm1 vcm1_src vcm1 25k
xcvcm1 vcm1 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* PHASES
* p1 and pa start high, as in reset, so that the operating point finds the stage autozeroed.
vp1 p1_src 0 pulse({vdd} 0 {8*tick - gap} {edge} {edge} {8*tick + 2*gap - edge} {period})
vp1b p1b_src 0 pulse(0 {vdd} {8*tick - gap} {edge} {edge} {8*tick + 2*gap - edge} {period})
vp2 p2_src 0 pulse(0 {vdd} {8*tick + gap} {edge} {edge} {8*tick - 2*gap - edge} {period})
vp2b p2b_src 0 pulse({vdd} 0 {8*tick + gap} {edge} {edge} {8*tick - 2*gap - edge} {period})
vpa pa_src 0 pulse({vdd} 0 {6*tick} {edge} {edge} {period - 5*tick - edge} {period})
vpab pab_src 0 pulse(0 {vdd} {6*tick} {edge} {edge} {period - 5*tick - edge} {period})
rp1 p1_src p1 200
rp1b p1b_src p1b 200
rp2 p2_src p2 200
rp2b p2b_src p2b 200
rpa pa_src pa 200
rpab pab_src pab 200

* PLATE
vhall hall 0 pwl(0 0 {2*period} 0 {2*period + 1n} {hall} {3*period} {hall} {3*period + 1n} {-hall}
+ {4*period} {-hall} {4*period + 1n} {hall/2})
vorient orient 0 pulse(1 -1 {8*tick} 1n 1n {8*tick - 1n} {period})
bplatep platep 0 v = 'plate_common + (v(orient)*v(hall) + plate_offset)/2'
bplaten platen 0 v = 'plate_common - (v(orient)*v(hall) + plate_offset)/2'
rplatep platep inp 3.75k
rplaten platen inn 3.75k
cwellp inp 0 0.3p
cwelln inn 0 0.3p

* STAGE AND GAIN-5 SAMPLING CAPACITORS
xcds vdd 0 inp inn outp outn vcm1 p1 p1b p2 p2b pa pab ib alfos_cds
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save outp outn platep platen vcm1
tran 2n 25u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cds_transient.txt outp outn platep platen vcm1
.endc
