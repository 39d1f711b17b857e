ALFOS chain, field -50, 0 and +50 mT with the +4.36 mV plate offset
* Four warm-up periods without a sample, then five periods of each field value.

.include harness.sp

* FIELD, CHANGING AT TICK 0
vfield field 0 pwl(0 -50m 45u -50m 45.1u 0 70u 0 70.1u 50m)
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh field
tran 20n 95.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata chain.txt outp outn sample vh field
.endc
.end
