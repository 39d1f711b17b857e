ALFOS gain-5 stage alone, gain in both ranges
* The input stands for the CDS stage's output, which steps at the start of orientation II and
* returns to its reset level in the next autozero. The step changes sign after period 2, and
* the stage's gain comes from periods 2 and 5. pr runs from period 6, and the range gain comes
* from periods 8 and 11.

.include ../cells/alfos_gain5.sp

.param tick = 312.5n
.param period = {16*tick}
.param edge = 3n
.param normal_step = 123m
.param range_step = 492m
* Closed-loop output resistance of the CDS stage in orientation II, about 1/(gm beta) with beta 0.08
.param rsource = 10k

* SUPPLY AND BIAS
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100n
ibias ib 0 10u                 $ the bias block's 1:1 sink for the gain-5 stage
vcm1 vcm1 0 {0.4*vdd}
vcm2 vcm2_src 0 {0.5*vdd}
rvcm2 vcm2_src vcm2 25k
xcvcm2 vcm2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* PHASES
* pb starts high, as in reset, so that the operating point finds the stage autozeroed. pr and
* prb follow pbb from period 6, as the clock generator gates them.
vpb pb_src 0 pulse({vdd} 0 {7*tick} {edge} {edge} {period - 6*tick - edge} {period})
vpbb pbb_src 0 pulse(0 {vdd} {7*tick} {edge} {edge} {period - 6*tick - edge} {period})
vpr pr_src 0 pulse(0 {vdd} {6*period + 7*tick} {edge} {edge} {period - 6*tick - edge} {period})
vprb prb_src 0 pulse({vdd} 0 {6*period + 7*tick} {edge} {edge} {period - 6*tick - edge} {period})
rpb pb_src pb 200
rpbb pbb_src pbb 200
rpr pr_src pr 200
rprb prb_src prb 200
vsample sample 0 pulse(0 1.8 {14*tick} 1n 1n {tick - 2n} {period})

* INPUT
* The level changes in tick 4, while the step is away.
vwindow window 0 pulse(0 1 {8*tick} {edge} {edge} {9*tick - edge} {period})
bstep step 0 v = 'v(window) * (time < 3*period + 4*tick ? normal_step : time < 6*period + 4*tick ? -normal_step
+ : time < 9*period + 4*tick ? range_step : -range_step)'
binp inp_src 0 v = 'v(vcm1) + v(step)/2'
binn inn_src 0 v = 'v(vcm1) - v(step)/2'
rinp inp_src inp {rsource}
rinn inn_src inn {rsource}

* STAGE AND CONVERTER LOAD
xgain5 vdd 0 inp inn outp outn vcm2 pb pbb pr prb ib alfos_gain5
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

.control
set num_threads=1
save outp outn inp inn sample vcm2
tran 10n 60.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain5_gain.txt outp outn inp inn sample vcm2
.endc
.end
