ALFOS supply current of the 5 V rail over whole periods, plate and reference included

.include harness.sp

vfield field 0 0
vofs ofs 0 1
vrange range_pin 0 0

.control
set num_threads=1
set xtrtol=3
save i(vdd)
tran 20n 30u
meas tran idd_avg avg i(vdd) from=20u to=30u
if idd_avg > -1e-6
  echo "idd: no current measured"
  quit 1
end
let idd_ma = -idd_avg * 1000
print idd_ma
.endc
.end
