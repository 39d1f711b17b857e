ALFOS gain, +50 mT then -50 mT against the plate's own Hall voltage
* With range_mode = 1 the RANGE pin is high from the start and the field is +/-200 mT.

.include harness.sp
.param range_mode = 0
.param field_peak = {50m*(1 + 3*range_mode)}

vfield field 0 pwl(0 {field_peak} 35u {field_peak} 35.1u {-field_peak})
vofs ofs 0 1
vrange range_pin 0 {range_mode*vdd18}

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh
tran 20n 50.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain.txt outp outn sample vh
.endc
.end
