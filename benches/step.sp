ALFOS field step from 0 to 50 mT in 1 us from tick 10 of period 5

.include harness.sp

vfield field 0 pwl(0 0 28.125u 0 29.125u 50m)
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh
tran 20n 50.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.txt outp outn sample vh
.endc
.end
