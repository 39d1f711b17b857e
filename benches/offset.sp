ALFOS residual offset, both plate-offset signs, then a +50 mT live-chain segment
* Zero field with +4.36 mV for periods 0 to 7 and -4.36 mV for periods 8 to 10, then +50 mT.
* With range_mode = 1 the RANGE pin is high from the start.

.include harness.sp
.param range_mode = 0

vfield field 0 pwl(0 0 55u 0 55.1u 50m)
vofs ofs 0 pwl(0 1 40u 1 40.1u -1)
vrange range_pin 0 {range_mode*vdd18}

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh xtop.vcm2 range
tran 20n 70.2u
let vcm2 = v(xtop.vcm2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt outp outn sample vh vcm2 range
.endc
.end
