ALFOS rejection of 50 mV at 10 kHz on VDD, zero field, then a +50 mT live-chain segment
* The fit takes the samples of periods 4 to 23, one whole period of the ripple.

.include harness.sp
.param vdd_ripple = 50m

vfield field 0 pwl(0 0 120u 0 120.1u 50m)
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save outp outn sample vh xtop.vcm2
tran 20n 135.2u
let vcm2 = v(xtop.vcm2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.txt outp outn sample vh vcm2
.endc
.end
