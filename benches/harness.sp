* Shared chain testbench: supplies, reference current, sequencer, plate and converter load.
* A deck sets the parameters below and drives the nets field, ofs and range_pin (0 V or VDD18)
* before including this file.
* Decks cap the time step at 20 ns and set the truncation-error tolerance to 3 (set xtrtol=3),
* where XSPICE would cut ngspice's 7 to 1 for the whole circuit. At 7 one output sample in a few
* dozen came out up to 0.6% off its neighbours, at 3 they scatter about as little as at 1
* (recorded sweeps).
* Every node has 1 TOhm to ground (rshunt), the conductance of the gmin that ngspice already
* puts across every junction. Without it the operating point of one offset mismatch sample
* needed ngspice's last resort, a transient run of its own, which failed with the event clock
* and, with a clock read from a file, left the sequencer without a single strobe.
.option rshunt = 1e12
.include ../cells/alfos_top.sp
.include plate.sp

.param tick = 312.5n
.param period = {16*tick}
.param vdd_ripple = 0             $ peak, on VDD
.param ripple_freq = 10k
.param rail_step = 0              $ edges on VDD18
.param rail_start = 1
.param t_release = 200n
.param supply_ramp = 0            $ 1 ramps both supplies up from 0 V
.param t_ramp = 4.8u
.param rail_drop = 1              $ VDD18 falls to 0 V from here
.param rail_back = 1.1            $ and is back from here

* SUPPLIES
vdd vdd_sine 0 sin({vdd} {vdd_ripple} {ripple_freq})
vdd_ramp vdd_src vdd_sine pwl(0 {-vdd*supply_ramp} {t_ramp} 0)
rvdd vdd_src vdd 0.5
cvdd vdd 0 100n
vdd18 vdd18_edges 0 pulse({vdd18} {vdd18 + rail_step} {rail_start} 2n 2n 48n 100n)
vdd18_ramp vdd18_src vdd18_edges pwl(0 {-vdd18*supply_ramp} {t_ramp} 0 {rail_drop} 0 {rail_drop + 1u} {-vdd18} {rail_back} {-vdd18} {rail_back + 1u} 0)
rvdd18 vdd18_src vdd18 0.5
ibias ibias 0 10u

* SEQUENCER
* The sequencer RTL runs in Icarus. Its outputs leave through 1.8 V bridges with 1 ns edges
* and two 1.8 V inverters each, so the clock generator sees real gates on VDD18.
* The clock is an event source (d_osc) with rising edges at every multiple of the tick. An
* analog clock cost some 30 time points at each of its edges, about 40% of every run, though
* only the sequencer reads it.
* Icarus misses an input that changes at time zero, so reset is high for 5 ns and then falls,
* which resets the sequencer asynchronously before the first clock edge at one tick.
* The co-simulation can't step back, so its outputs follow the clock by 30 ns, more than the
* largest time step: an output due inside an analog step would otherwise cut that step short,
* and where the cut step then failed, ngspice stopped with 'time reversal' in the Icarus shim.
vclk_control clk_control 0 0
aclk clk_control clk_d tick_clock
.model tick_clock d_osc(cntl_array = [-1 1] freq_array = [{1/tick} {1/tick}] duty_cycle = 0.5 init_phase = 180)
* The reset input carries 1 pF of pin and wire, so that its edge never falls on one time grid with
* the bridge events (recorded sweeps, time step of the chain benches).
vrst rst_src 0 pwl(0 {vdd18} 5n {vdd18} 7n 0 {t_release} 0 {t_release + 2n} {vdd18})
rrst rst_src rst_n 50
crst rst_n 0 1p
rrange range_pin range_in 50
crange range_in 0 1p
* One threshold, so an edge never passes through an unknown state that the RTL would take as a second edge.
.model bridge_in adc_bridge(in_low = 0.9 in_high = 0.9)
.model bridge_out dac_bridge(out_low = 0 out_high = 1.8 t_rise = 1n t_fall = 1n)
.model sequencer d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/alfos_seq.vvp"] delay = 30n
abridge_in [rst_n range_in] [rst_n_d range_in_d] bridge_in
aseq [clk_d rst_n_d range_in_d] [spin_d az_cds_d az_amp_d sample_d range_d] sequencer
abridge_out [spin_d az_cds_d az_amp_d sample_d range_d] [spin_b az_cds_b az_amp_b sample range_b] bridge_out
xdrive_spin vdd18 0 spin_b spin bench_driver
xdrive_azc vdd18 0 az_cds_b az_cds bench_driver
xdrive_aza vdd18 0 az_amp_b az_amp bench_driver
xdrive_range vdd18 0 range_b range bench_driver
rsample sample 0 1meg

.subckt bench_driver VDD18 VSS A Y
xp1 mid A VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 Y mid VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* PLATE
* The field is in tesla (1 V = 1 T) and reaches the plate through an RC of 10 ns.
rfield field field_plate 1k
cfield field_plate 0 10p
xplate c1 c2 c3 c4 field_plate ofs vh alfos_plate
cwell1 c1 0 0.3p
cwell2 c2 0 0.3p
cwell3 c3 0 0.3p
cwell4 c4 0 0.3p

* CHAIN AND CONVERTER LOAD
xtop vdd vdd18 0 ibias c1 c2 c3 c4 spin az_cds az_amp range outp outn alfos_top
cloadp outp 0 2p
cloadn outn 0 2p
