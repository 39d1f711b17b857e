ALFOS temperature sensor alone, output and slope at the corner temperature

.include ../cells/alfos_temp.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ib 0 10u                 $ the bias block's sink for the sensor

* SENSOR AND CONVERTER LOAD
xtemp vdd 0 ib vtp vtn alfos_temp
cloadp vtp 0 2p
cloadn vtn 0 2p

* The operating point reads the run's temperature here, so the control block needs no copy of it.
bthermometer thermometer 0 v = 'temper'

.control
set num_threads=1

* CORNER TEMPERATURE
* Each op opens a plot of its own, and the figures read the earlier plots by name.
op
set corner_plot = $curplot
let reading = v(thermometer)
set corner = $&reading

* SLOPE OVER +/-5 K
let reading = $corner - 5
option temp = $&reading
op
set cold_plot = $curplot
let reading = $corner + 5
option temp = $&reading
op
set hot_plot = $curplot
option temp = $corner
op

* FIGURES
let gain = 1
let boltzmann = 1.380649e-23
let charge = 1.602176634e-19
let vt = {$corner_plot}.v(vtp) - {$corner_plot}.v(vtn)
let vt_cold = {$cold_plot}.v(vtp) - {$cold_plot}.v(vtn)
let vt_hot = {$hot_plot}.v(vtp) - {$hot_plot}.v(vtn)
let vt_mv = 1e3 * vt
let slope_uv_k = 1e6 * (vt_hot - vt_cold) / 10
let slope_ratio = 1e-6 * slope_uv_k / (gain * boltzmann / charge * ln(8))
print vt_mv slope_uv_k slope_ratio
.endc
.end
