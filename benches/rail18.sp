ALFOS rejection of 100 mV, 10 MHz edges on the 1.8 V rail, referred to the plate by the nominal gain of 100
* The edges start at period 8, and the samples of periods 10 to 12 are compared with those of 6 and 7.

.include harness.sp
.param rail_step = 100m
.param rail_start = 40u

vfield field 0 0
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh
tran 20n 65.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rail18.txt outp outn sample vh
.endc
.end
