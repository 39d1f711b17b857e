# ALFOS

ALFOS is the Hall-plate readout of an automotive linear current-sensor IC on SKY130. The plate is spun orthogonally at 200 kHz with its sense contacts reversed in the second orientation, so the Hall voltage changes sign between the two phases while the plate offset does not. One correlated-double-sampling (CDS) switched-capacitor stage subtracts the two phases. That subtraction cancels the plate offset and the offset of its own amplifier together and gives a gain of 20 on one phase's Hall voltage. An autozeroed gain-5 stage follows, and the chip's converter reads the differential output at the end of the amplifying phase, for a chain gain of 100 from the plate's Hall voltage. With the RANGE pin high the gain-5 stage switches three more feedback units into each side and the chain gain is 25, for a +/-200 mT range with the same 615 mV of full scale at the output.

```
 bench 10 uA --> alfos_bias --- 200 uA ---+              VCM1, VCM2
                                          v
 field ------> plate <----> alfos_spin --- senp/senn --> alfos_cds (x20) --> alfos_gain5 (x5) --> OUTP/OUTN --> converter (2 pF per side)
                                          ^                  ^                    ^
 CLK 3.2 MHz --> alfos_seq (RTL) --- spin, az_cds, az_amp, range --> alfos_clkgen (level shifters, non-overlap) --- p1 p2 pa pb pr, bias phases, complements at 5 V
 RANGE pin ----------^    `--- sample (converter strobe)
```

The analog blocks are hand-written SPICE on the PDK's 5 V devices (g5v0d10v5) under `cells/`, one block a file. Both switched-capacitor stages are also drawn, each by one Magic script that places the kit's device generators and routes them, with the geometry procedures that both share in `layout/geometry.tcl`. `layout/alfos_cds.tcl` draws the CDS stage (folded-cascode OTA with a common-centroid input pair, a common-centroid array of Cs, Cf and the CMFB's hold capacitors in a dummy ring, a row of CMFB refresh capacitors, the switch row), and `layout/alfos_gain5.tcl` the gain-5 stage (two-stage Miller OTA with its CMFB sense pairs, matched Miller capacitors, one common-centroid array of Cs2, Cf2 and the range bank in a dummy ring, the switch row). Every chain testbench simulates both stages as extracted: `make layout` extracts each flat with Magic (capacitance only, `scripts/extract.tcl`) and merges the parallel fingers of each device into one multi-finger device (`scripts/stage_netlist.py`), which halves a chain run and moves no figure beyond the benches' scatter (doc/sweeps.md); signoff checks that each netlist matches its schematic. The sequencer is synthesisable SystemVerilog in `rtl/`, and the chain testbenches run it from the RTL in Icarus through ngspice's d_cosim. The first parts of the temperature compensation that the specification names as later work are built: a delta-VBE temperature sensor (`cells/alfos_temp.sp`, drawn by `layout/alfos_temp.tcl`), signed off alone and not yet part of the chain, and a compensation block (`rtl/alfos_tcomp.sv`) that scales the Hall code by a polynomial in temperature and is routed with the sequencer as one digital top (`rtl/alfos_digital.sv`). The bench plate takes the n-well's temperature coefficients and a sensitivity coefficient, zero by default. The plate is a bench model (`benches/plate.sp`) of eight resistors and four current-controlled sources, 7.5 kOhm across each contact pair, 0.082 /T, with +/-4.36 mV of offset at 200 uA.

## Results

Both switched-capacitor stages are drawn, and every chain figure below is simulated with both extractions (capacitance only, the fingers of each device merged) in the whole chain. The other blocks are schematic with estimated wire loads and junction areas on every MOS. The model rows come from the behavioural model (`alfos/model.py`), whose parameters its bench takes from block runs at the same corner. The noise figure is an estimate from .noise in a frozen amplifying phase, because ngspice has no periodic noise analysis. It leaves out sampled noise and puts back the channel noise of the two sense switches as 4kT Ron, since the PDK's fully-on 5 V NMOS gives undefined noise. The model gives the sampled noise instead (doc/datasheet.md).

All figures are from `.ci/run` in a clean clone of commit 8c75957 on 2026-12-24, with an empty HOME, which took 1,643 s on 8 cores (1,441 s for signoff/alfos.toml, 55 s for signoff/alfos_cds.toml, 89 s for signoff/alfos_gain5.toml, 27 s for signoff/alfos_temp.toml), and from the spec/table.md of each configuration. Every configuration ended with SIGNOFF PASS. The chain configuration met all 34 of its rows and caught all four planted faults (the sequencer's and the compensation block's logic faults, and both gain-5 layout slips, which it simulates from signoff's own extraction of the slipped stage). The two stages caught their layout faults in their own configurations too.

That is within the 30 minutes that CI aims at: 1,164 s of rows and 261 s of faults on signoff's own extraction of the gain-5 stage, with 177 CPU-minutes in all. The clean-clone run of 17530aa had taken 2,940 s. The chain benches now clock the sequencer from an event source in place of an analog pulse, whose edges held some 40 % of every run's time points, and step at up to 20 ns with a truncation-error tolerance of 3, where XSPICE would cut ngspice's 7 to 1. That took CI from 318 to 177 CPU-minutes with gain and offset within the solver's own scatter (doc/sweeps.md, event clock and the time step of the chain benches).

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| Chain error at tt, -50/0/+50 mT (function_tt) | at most 2.5 % of full scale | 0.716 % | extracted stages, tt |
| Chain error at every corner (function) | at most 5 % | 0.878 % | extracted stages, fast_hot |
| Residual offset at the plate, 30 mismatch samples (offset) | within +/-100 uV | -4.53 to +3.91 uV | extracted stages, tt |
| Residual offset at the extremes (offset_corners) | within +/-100 uV | -1.93 to +0.69 uV | extracted stages, slow_cold and fast_hot |
| Gain from V_H to the output (gain) | 97.5 to 102.5 V/V | 99.13 to 99.39 V/V | extracted stages, all corners |
| Rejection of 50 mV at 10 kHz on VDD (psrr) | at least 60 dB | 115.1 dB | extracted stages, slow_cold |
| Same with 5 mismatch samples (psrr_mismatch, own row) | at least 60 dB | 107.6 dB | extracted stages, tt |
| Input-referred noise at 100 kHz, .noise estimate (noise) | at most 40 nV/rtHz | 18.47 nV/rtHz | extracted stages, fast_hot |
| Step 0 to 50 mT (step) | at most 3 periods | 2 periods | extracted stages, all corners |
| Supply current at 5.0 V, 27 C (idd) | at most 1.8 mA | 0.988 mA | extracted stages, tt |
| Start-up, and VDD18 lost and restored (startup) | at most 10 periods | 6 and 1 periods | extracted stages, all corners |
| CDS output common mode at the first sample after power-up, from its settled level (startup_cm, own row) | at most 10 mV | 0.30 mV | extracted stages, slow_cold |
| CDS differential phase margin (cds_dm_pm) | at least 60 deg | 81.3 deg | extracted stages, fast_hot |
| CDS common-mode phase margin (cds_cm_pm) | at least 45 deg | 82.4 deg | extracted stages, fast_hot |
| Gain-5 differential phase margin (amp_dm_pm) | at least 60 deg | 69.4 deg | extracted stages, fast_hot |
| Gain-5 common-mode phase margin (amp_cm_pm) | at least 45 deg | 87.5 deg | extracted stages, fast_hot |
| Rejection of 100 mV, 10 MHz edges on VDD18 (rail18, stretch) | at least 50 dB | 114.0 dB | extracted stages, fast_hot |
| Same with 3 mismatch samples (rail18_mismatch, own stretch row) | at least 50 dB | 115.2 dB | extracted stages, tt |
| Nonlinearity over +/-50 mT (linearity, stretch) | at most 0.1 % | 0.00028 % | model, fast_hot |
| Model against transistors on gain (model_gain) | within +/-0.5 % | +0.014 to +0.016 % | model and extracted stages, all corners |
| Model gain (model_gain_vv, own row) | 97.5 to 102.5 V/V | 99.17 to 99.38 V/V | model, all corners |
| Model deficit 100 - G over the transistors' (model_deficit, own row) | 0.7 to 1.3 | 0.991 to 0.995 | model and extracted stages, all corners |
| Range gain at +/-200 mT (range_gain, own row) | 24.375 to 25.625 V/V | 24.885 to 24.909 V/V | extracted stages, all corners |
| Range chain error at tt, -200/0/+200 mT (range_function_tt, own row) | at most 2.5 % of full scale | 0.386 % | extracted stages, tt |
| RANGE toggled, periods to the new range's value (range_change, own row) | at most 2 periods | 2 periods | extracted stages, all corners |
| 400 mT in the +/-50 mT range, then 25 mT (overrange, own row) | at most 3 periods | 1 period | extracted stages, all corners |
| Start-up with RANGE high (range_startup, own row) | at most 10 periods | 6 periods | extracted stages, all corners |
| Range-mode offset, 5 mismatch samples (range_offset, own row) | within +/-100 uV | -2.75 to +1.46 uV | extracted stages, tt |
| Range-mode offset at the extremes (range_offset_corners, own row) | within +/-100 uV | -1.83 to +0.49 uV | extracted stages, slow_cold and fast_hot |
| Model range gain (model_range_gain_vv, own row) | 24.375 to 25.625 V/V | 24.888 to 24.910 V/V | model, all corners |
| Model against transistors in range mode (model_range_gain, own row) | within +/-0.5 % | +0.009 to +0.015 % | model and extracted stages, all corners |
| Model nonlinearity over +/-200 mT (range_linearity, own stretch row) | at most 0.1 % | 0.0035 % | model, slow_cold |
| Sense-to-bias gap at the spin matrix (sense_bias_gap, own row) | at least 3 ns | 14.4 ns | schematic clock generator and spin matrix in the chain, all corners (worst at tt) |
| Compensated sensitivity at -40 C after the trim at 27 C and 125 C, alpha 1e-3 /K (tcomp_error, own row) | within +/-0.5 % | -0.031 to -0.008 % (raw drift -6.67 to -6.66 %) | extracted stages, sensor beside the chain, RTL in Icarus, all corners |
| Logic bench failures, sequencer and compensation block (logic) | 0 | 0 | RTL in Icarus |
| Digital top setup / hold slack, slow and fast, 5% derate | at least 0 ns | 238.1 / 0.119 ns | routed sky130hd netlist of alfos_digital |
| Digital top routing violations (route_drc) | 0 | 0 | routed sky130hd netlist of alfos_digital |
| CDS stage alone, gain on V_H (cds_gain, own row) | 19.5 to 20.5 V/V | 19.93 to 19.95 V/V | extracted CDS stage, all corners |
| CDS stage DRC (Magic and the kit's KLayout deck) and LVS | no error, match | no error, match | drawn CDS stage, 33,197 um2 |
| Gain-5 stage alone, both ranges (gain5_gain, gain5_range_gain, own rows) | 4.875 to 5.125 and 1.21875 to 1.28125 V/V | 4.975 to 4.983 and 1.2485 to 1.2490 V/V | extracted gain-5 stage, all corners |
| Gain-5 stage DRC (Magic and the kit's KLayout deck) and LVS | no error, match | no error, match | drawn gain-5 stage, 25,665 um2 |
| Temperature sensor alone, slope against (k/q) ln 8 (temp_slope, own row) | 0.97 to 1.03 | 1.011 to 1.023 | extracted sensor, all corners |
| Temperature sensor DRC (Magic and the kit's KLayout deck) and LVS | no error, match | no error, match | drawn sensor, 1,757 um2 |

The chain run also noted that ngspice's transient fallback gave an operating point at slow_cold in the noise and both loop benches. In those frozen-phase benches that is a try that their common-mode and held-node checks reject before the next try. The transient chain benches no longer need it (doc/design_notes.md, operating point of one mismatch sample). The crossings of the ranges, the virtual-ground leakage run, the time-step checks, the noise on the schematic, the run times and the model's offset over temperature and output spectrum are recorded in doc/sweeps.md, outside CI.

The output samples of the chain at tt against the field, from the chain run of the same CI run (both stages extracted):

![chain at tt](doc/chain_tt.png)

The open items in `signoff/pending` are the blocks not drawn yet, the temperature sensor not yet in the chain, and block figures that miss what the design aimed at, with no row of the specification on them.

## Use

The project needs ngspice, Icarus Verilog (iverilog), Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), Python 3 with venv, and the sign-off command `signoff`, with the SKY130 PDK under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make chain` | main job: builds the sequencer, draws and extracts both stages, runs the chain testbench at tt and writes `build/chain_tt.png` |
| `make test` | sets up a Python environment (numpy, scipy, matplotlib, pytest) and runs the tests of the measurement code and the model |
| `make signoff` | draws the blocks and runs `signoff run signoff/alfos.toml`, every testbench at every corner; `CONFIG=signoff/alfos_cds.toml`, `signoff/alfos_gain5.toml` or `signoff/alfos_temp.toml` signs off one drawn block alone |
| `make layout` | draws both stages and the temperature sensor into `build/layout/` and writes their simulation netlists into `build/merged/` (`make layout-png` also renews their pictures in `doc/`) |
| `make offset-corners` | 30 offset mismatch samples at slow_cold and fast_hot, too long for CI (doc/sweeps.md) |
| `make crossings` | chain, offset (in both ranges), range and clock-generator benches at the crossings of the ranges, and the chain with p1 late, outside CI (doc/sweeps.md) |
| `make plate-source` | the plate source into a plate that follows the n-well over temperature, at 4.5 V and 125 C, outside CI (doc/sweeps.md) |
| `make leakage` | offset at fast_hot with one virtual-ground junction doubled, outside CI (doc/sweeps.md) |
| `make model-temperature` | the model bench at tt from -40 to 125 C, block runs at each temperature, and the compensation trimmed at 27 C and 125 C for three plate alphas with the extracted sensor's runs, plot doc/tcomp_model.png (doc/sweeps.md) |
| `make model-spectrum` | the model bench at tt, then `doc/model_spectrum.png`, the model's output spectrum over 2^16 samples |
| `make figures RUN=FOLDER` | the datasheet plots of the chain, the offset samples and the step, from one sign-off run's records |

`.ci/run` runs the tests, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, the time of each configuration and its own.

## Files

| Path | Content |
|---|---|
| `cells/` | the blocks, and `alfos_top.sp`, the analog chain |
| `layout/` | Magic scripts that draw the CDS stage, the gain-5 stage and the temperature sensor, and the geometry procedures that they source |
| `rtl/alfos_seq.sv` | phase sequencer |
| `rtl/alfos_tcomp.sv`, `alfos/tcomp.py` | temperature compensation of the Hall code and its bit-exact model, which writes the bench's vectors |
| `alfos/compensation.py` | the model's trim and compensation over temperature for three plate alphas (`make model-temperature`) |
| `rtl/tb/`, `scripts/logic.sh` | self-checking testbenches of the sequencer and the compensation block, and their runner |
| `rtl/alfos_digital.sv` | digital top, the sequencer and the compensation block on one clock |
| `flow/` | OpenROAD flow script for the digital top on sky130hd, with its constraints |
| `benches/` | plate model, shared chain harness, one ngspice deck for each figure, the CDS stage bench, the copies used by the recorded sweeps, and the model's block decks (`benches/model/`) |
| `sweeps/` | corners of the crossings run and its common-mode print, outside CI |
| `alfos/` | measurement code run after each deck (`python3 -m alfos.benches BENCH`), the behavioural model and its bench (`model.py`, `model_bench.py`), and the plots |
| `tests/` | pytest cases of the measurement code, the model and the stage netlist writer (inputs in `tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configurations of the chain and of each drawn stage, and the pending list |
| `doc/` | design review, design notes, datasheet with its plots, recorded sweeps |
| `scripts/` | logic bench runner, the layout picture script, and the flat extraction and netlist writer of the drawn stages |
