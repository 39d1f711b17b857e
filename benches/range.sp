ALFOS +/-200 mT range: start-up with RANGE high, -200/0/+200 mT, mode changes at 50 mT, over-range
* Both supplies ramp up by 4.8 us with the RANGE pin high and the sequencer leaves reset at 5.2 us.
* Periods (5 us each, from t = 0) hold these fields, changing at tick 0:
*   5 to 8 +200 mT, 9 to 11 0 mT, 12 to 14 -200 mT, 15 to 19 +50 mT,
*   20 to 22 400 mT, 23 to 29 25 mT.
* RANGE falls in tick 4 of period 16 and rises in tick 4 of period 26, so the sequencer moves range
* at the start of periods 17 and 27. 400 mT in the +/-50 mT range is the over-range case.

.include harness.sp
.param supply_ramp = 1
.param t_release = 5.2u

vfield field 0 pwl(0 200m 45u 200m 45.1u 0 60u 0 60.1u -200m 75u -200m 75.1u 50m 100u 50m 100.1u 400m 115u 400m 115.1u 25m)
vofs ofs 0 1
vrange range_pin 0 pwl(0 {vdd18} 81.25u {vdd18} 81.252u 0 131.25u 0 131.252u {vdd18})

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh range
tran 20n 150.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata range.txt outp outn sample vh range
.endc
.end
