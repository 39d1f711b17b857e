ALFOS residual offset with p1 trailing p1b at the spin matrix, then a +50 mT live-chain segment
* As the offset bench, with a long p1 wire to the spin matrix. Positive skew means p1 trails p1b.

.include top_skew.sp
.include harness.sp

vfield field 0 pwl(0 0 55u 0 55.1u 50m)
vofs ofs 0 pwl(0 1 40u 1 40.1u -1)
vrange range_pin 0 0

.control
set num_threads=1
save outp outn sample vh xtop.vcm2 range xtop.p1_spin xtop.p1b
* The p1 falling edge throws the held CDS input by up to 0.8 V, and at a 2 ns step the offset
* then reads about 30 uV off the finer runs, so these copies run at 0.5 ns.
tran 0.5n 70.2u

* SKEW AT THE SPIN GATES
meas tran p1_up when v(xtop.p1_spin)=$&mid_rail rise=1 td=50u
meas tran p1b_down when v(xtop.p1b)=$&mid_rail fall=1 td=50u
meas tran p1_down when v(xtop.p1_spin)=$&mid_rail fall=1 td=50u
meas tran p1b_up when v(xtop.p1b)=$&mid_rail rise=1 td=50u
let skew_rising_ns = 1e9*(p1_up - p1b_down)
let skew_falling_ns = 1e9*(p1_down - p1b_up)
print skew_rising_ns skew_falling_ns

let vcm2 = v(xtop.vcm2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt outp outn sample vh vcm2 range
.endc
.end
