ALFOS gain, +50 mT then -50 mT against the plate's own Hall voltage

.include harness.sp

vfield field 0 pwl(0 50m 35u 50m 35.1u -50m)
vofs ofs 0 1

.control
set num_threads=1
save outp outn sample vh
tran 10n 50.2u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain.txt outp outn sample vh
.endc
.end
