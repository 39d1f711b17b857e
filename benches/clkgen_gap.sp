ALFOS clock generator: sense-to-bias gap and p1-p2 gap at the spin matrix gates
* The spin period is cut to 1 us, because only the edges are measured. The gates see the whole
* chain as load, with its estimated wire loads, the plate and its well capacitance.

.include ../cells/alfos_top.sp
.include plate.sp

.param tick = 62.5n
.param period = {16*tick}
.csparam low_level = {0.1*vdd}
.csparam mid_rail = {0.5*vdd}
.csparam high_level = {0.9*vdd}

* SUPPLIES
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100n
vdd18 vdd18_src 0 {vdd18}
rvdd18 vdd18_src vdd18 0.5
ibias ibias 0 10u

* PHASE INPUTS
* Sequencer timing at the shorter tick: spin in ticks 8 to 15, az_cds in 1 to 5, az_amp in 1 to 6.
vspin spin_src 0 pulse(0 {vdd18} {8*tick} 1n 1n {8*tick - 1n} {period})
vazc azc_src 0 pulse(0 {vdd18} {tick} 1n 1n {5*tick - 1n} {period})
vaza aza_src 0 pulse(0 {vdd18} {tick} 1n 1n {6*tick - 1n} {period})
rspin spin_src spin_in 50
razc azc_src azc_in 50
raza aza_src aza_in 50
rrange range_in 0 50
xdrive_spin vdd18 0 spin_in spin bench_driver
xdrive_azc vdd18 0 azc_in az_cds bench_driver
xdrive_aza vdd18 0 aza_in az_amp bench_driver
xdrive_range vdd18 0 range_in range bench_driver

.subckt bench_driver VDD18 VSS A Y
xp1 mid A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 Y mid VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* PLATE
vofs ofs 0 1
xplate c1 c2 c3 c4 0 ofs vh alfos_plate
cwell1 c1 0 0.3p
cwell2 c2 0 0.3p
cwell3 c3 0 0.3p
cwell4 c4 0 0.3p

* CHAIN AND CONVERTER LOAD
xtop vdd vdd18 0 ibias c1 c2 c3 c4 spin az_cds az_amp range outp outn alfos_top
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save xtop.p1 xtop.p1b xtop.p2 xtop.p2b xtop.bias1 xtop.bias1b xtop.bias2 xtop.bias2b
tran 0.5n 2.15u

* EDGES
* A switch counts as open once its NMOS gate is below 10% of VDD and its PMOS gate above 90%,
* and as closing from the first of its gates to pass those levels the other way. A bias pair
* counts as closed with both gates beyond the far level, 90% or 10%, and as opening from the
* first gate to leave it.
let sense_bias_gap_ns = 1e9
let nonoverlap_gap_ns = 1e9
let bias_overlap_ns = 1e9
let bias_sense_gap_ns = 1e9
set leaving = 2
set entering = 1
foreach edge 0.5u 1u 1.5u 2u
  set swap = $leaving
  set leaving = $entering
  set entering = $swap

  let sense_open_n = -1
  let sense_open_p = -1
  let bias_closing_n = -1
  let bias_closing_p = -1
  let bias_closed_n = -1
  let bias_closed_p = -1
  let old_opening_n = -1
  let old_opening_p = -1
  let old_open_n = -1
  let old_open_p = -1
  let sense_closing_n = -1
  let sense_closing_p = -1
  let phase_down = -1
  let phase_up = -1
  meas tran sense_open_n when v(xtop.p{$leaving})=$&low_level fall=1 td=$edge
  meas tran sense_open_p when v(xtop.p{$leaving}b)=$&high_level rise=1 td=$edge
  meas tran bias_closing_n when v(xtop.bias{$entering})=$&low_level rise=1 td=$edge
  meas tran bias_closing_p when v(xtop.bias{$entering}b)=$&high_level fall=1 td=$edge
  meas tran bias_closed_n when v(xtop.bias{$entering})=$&high_level rise=1 td=$edge
  meas tran bias_closed_p when v(xtop.bias{$entering}b)=$&low_level fall=1 td=$edge
  meas tran old_opening_n when v(xtop.bias{$leaving})=$&high_level fall=1 td=$edge
  meas tran old_opening_p when v(xtop.bias{$leaving}b)=$&low_level rise=1 td=$edge
  meas tran old_open_n when v(xtop.bias{$leaving})=$&low_level fall=1 td=$edge
  meas tran old_open_p when v(xtop.bias{$leaving}b)=$&high_level rise=1 td=$edge
  meas tran sense_closing_n when v(xtop.p{$entering})=$&low_level rise=1 td=$edge
  meas tran sense_closing_p when v(xtop.p{$entering}b)=$&high_level fall=1 td=$edge
  meas tran phase_down when v(xtop.p{$leaving})=$&mid_rail fall=1 td=$edge
  meas tran phase_up when v(xtop.p{$entering})=$&mid_rail rise=1 td=$edge
  if sense_open_n < 0 | sense_open_p < 0 | bias_closing_n < 0 | bias_closing_p < 0 | bias_closed_n < 0 | bias_closed_p < 0 | old_opening_n < 0 | old_opening_p < 0 | old_open_n < 0 | old_open_p < 0 | sense_closing_n < 0 | sense_closing_p < 0 | phase_down < 0 | phase_up < 0
    echo "clkgen_gap: an edge of p$leaving to p$entering after $edge was not found"
    quit 1
  end

  let sense_bias = 1e9*(min(bias_closing_n, bias_closing_p) - max(sense_open_n, sense_open_p))
  let overlap = 1e9*(min(old_opening_n, old_opening_p) - max(bias_closed_n, bias_closed_p))
  let bias_sense = 1e9*(min(sense_closing_n, sense_closing_p) - max(old_open_n, old_open_p))
  let nonoverlap = 1e9*(phase_up - phase_down)
  echo "p$leaving to p$entering after $edge: sense to bias $&sense_bias ns, bias overlap $&overlap ns, bias to sense $&bias_sense ns, p$leaving to p$entering $&nonoverlap ns"
  let sense_bias_gap_ns = min(sense_bias_gap_ns, sense_bias)
  let bias_overlap_ns = min(bias_overlap_ns, overlap)
  let bias_sense_gap_ns = min(bias_sense_gap_ns, bias_sense)
  let nonoverlap_gap_ns = min(nonoverlap_gap_ns, nonoverlap)
end
print sense_bias_gap_ns bias_overlap_ns bias_sense_gap_ns nonoverlap_gap_ns
.endc
.end
