ALFOS start-up from both supplies at 0 V, then VDD18 lost for 10 us and restored, field +50 mT
* Both supplies ramp up to their final values by 4.8 us and the sequencer leaves reset at 5.2 us,
* so its period 0 starts at 5 us. VDD18 falls at 65 us and is back at 76 us.

.include harness.sp
.param supply_ramp = 1
.param t_release = 5.2u
.param rail_drop = 65u
.param rail_back = 75u

vfield field 0 50m
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh xtop.cdsp xtop.cdsn
tran 20n 115.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.txt outp outn sample vh xtop.cdsp xtop.cdsn
.endc
.end
