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

The analog blocks are hand-written SPICE on the PDK's 5 V devices (g5v0d10v5) under `cells/`, one block a file. Both switched-capacitor stages are also drawn, each by one Magic script that places the kit's device generators and routes them, with the geometry procedures that both share in `layout/geometry.tcl`. `layout/alfos_cds.tcl` draws the CDS stage (folded-cascode OTA with a common-centroid input pair, a common-centroid array of 48 MIM units in a dummy ring, the switch row), and `layout/alfos_gain5.tcl` the gain-5 stage (two-stage Miller OTA with its CMFB sense pairs, matched Miller capacitors, one common-centroid array of Cs2, Cf2 and the range bank in a dummy ring, the switch row). Every chain testbench simulates both extractions. The sequencer is synthesisable SystemVerilog in `rtl/`, and the chain testbenches run it from the RTL in Icarus through ngspice's d_cosim. The plate is a bench model (`benches/plate.sp`) of eight resistors and four current-controlled sources, 7.5 kOhm across each contact pair, 0.082 /T, with +/-4.36 mV of offset at 200 uA.

## Results

The CDS stage is drawn, and every chain figure below is simulated with its extraction (capacitance only, from `signoff extract`) in the whole chain. The other blocks are schematic with estimated wire loads and junction areas on every MOS. The model rows come from the behavioural model (`alfos/model.py`), whose parameters its bench takes from block runs at the same corner. The noise figure is an estimate from .noise in a frozen amplifying phase, because ngspice has no periodic noise analysis. It leaves out sampled noise and puts back the channel noise of the two sense switches as 4kT Ron, since the PDK's fully-on 5 V NMOS gives undefined noise. The model gives the sampled noise instead (doc/datasheet.md).

All figures are from `.ci/run` in a clean clone of commit 56ed8b1 on 2026-12-23, with an empty HOME, which took 1131 s on 8 cores (1085 s for signoff/alfos.toml, 16 s for signoff/alfos_cds.toml), and from the spec/table.md of each configuration. Both configurations ended with SIGNOFF PASS. The three planted faults of the chain (a gain-5 Miller capacitor a decade small, one Cs2 unit missing on one side of the gain-5 stage, the logic fault) and the layout fault of the drawn stage (a missing via3 on cmc) were caught.

| Row | Limit | Worst figure | From |
|---|---|---|---|
| Chain error at tt, -50/0/+50 mT (function_tt) | at most 2.5 % of full scale | 0.504 % | extracted CDS stage, tt |
| Chain error at every corner (function) | at most 5 % | 0.567 % | extracted CDS stage, fast_hot |
| Residual offset at the plate, 30 mismatch samples (offset) | within +/-100 uV | -7.07 to +3.25 uV | extracted CDS stage, tt |
| Residual offset at the extremes (offset_corners) | within +/-100 uV | -3.64 to +1.62 uV | extracted CDS stage, slow_cold and fast_hot |
| Gain from V_H to the output (gain) | 97.5 to 102.5 V/V | 99.40 to 99.62 V/V | extracted CDS stage, all corners |
| Rejection of 50 mV at 10 kHz on VDD (psrr) | at least 60 dB | 91.7 dB | extracted CDS stage, fast_hot |
| Same with 5 mismatch samples (psrr_mismatch, own row) | at least 60 dB | 88.7 dB | extracted CDS stage, tt |
| Input-referred noise at 100 kHz, .noise estimate (noise) | at most 40 nV/rtHz | 18.29 nV/rtHz (17.92 on the schematic) | extracted CDS stage, fast_hot; schematic in doc/sweeps.md |
| Step 0 to 50 mT (step) | at most 3 periods | 2 periods | extracted CDS stage, all corners |
| Supply current at 5.0 V, 27 C (idd) | at most 1.8 mA | 0.987 mA | extracted CDS stage, tt |
| Start-up, and VDD18 lost and restored (startup) | at most 10 periods | 6 and 1 periods | extracted CDS stage, all corners |
| CDS differential phase margin (cds_dm_pm) | at least 60 deg | 86.5 deg | extracted CDS stage, fast_hot |
| CDS common-mode phase margin (cds_cm_pm) | at least 45 deg | 86.1 deg | extracted CDS stage, fast_hot |
| Gain-5 differential phase margin (amp_dm_pm) | at least 60 deg | 78.1 deg | schematic gain-5 stage, fast_hot |
| Gain-5 common-mode phase margin (amp_cm_pm) | at least 45 deg | 87.8 deg | schematic gain-5 stage, fast_hot |
| Rejection of 100 mV, 10 MHz edges on VDD18 (rail18, stretch) | at least 50 dB | 93.3 dB, 91.0 dB with mismatch | extracted CDS stage, fast_hot; tt |
| Nonlinearity over +/-50 mT (linearity, stretch) | at most 0.1 % | 0.00063 % | model, slow_cold |
| Model against transistors on gain (model_gain) | within +/-0.5 % | 0.098 % | model and extracted CDS stage, tt |
| Model gain (model_gain_vv, own row) | 97.5 to 102.5 V/V | 99.48 to 99.62 V/V | model, all corners |
| Model deficit 100 - G over the transistors' (model_deficit, own row) | 0.7 to 1.3 | 0.893 to 0.927 | model and extracted CDS stage, all corners |
| Sequencer bench failures (logic) | 0 | 0 | RTL in Icarus |
| Sequencer setup / hold slack, slow and fast, 5% derate | at least 0 ns | 248.0 / 0.233 ns | routed sky130hd netlist |
| Sequencer routing violations (route_drc) | 0 | 0 | routed sky130hd netlist |
| CDS stage alone, gain on V_H (cds_gain, own row) | 19.5 to 20.5 V/V | 19.92 to 19.94 V/V | extracted CDS stage, all corners |
| CDS stage DRC (Magic and the kit's KLayout deck) and LVS | no error, match | no error, match | drawn CDS stage, 31,439 um2, 2,251 fF of extracted wiring |

The chain run also noted that ngspice's transient fallback gave an operating point in some runs of the offset, noise and loop benches. In the frozen-phase benches that is an attempt that their common-mode and held-node checks reject before the next attempt, and the offset bench checks the live chain's gain and common mode in every run. The crossings of the ranges, the virtual-ground leakage run, the time-step check, the noise on the schematic and the model's offset over temperature and output spectrum are recorded in doc/sweeps.md, outside CI.

The output samples of the chain at tt against the field, from the chain run of the same CI run (extracted CDS stage):

![chain at tt](doc/chain_tt.png)

Every row of the specification was met in this run. The open items in `signoff/pending` are the project's own: block figures that miss what the design aimed at, with no row of the specification on them.

## Use

The project needs ngspice, Icarus Verilog (iverilog), Magic, netgen, KLayout with its Python module (`PYTHON_EXE`), Python 3 with venv, and the sign-off command `signoff`, with the SKY130 PDK under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make chain` | main job: builds the sequencer, draws the CDS stage, runs the chain testbench at tt and writes `build/chain_tt.png` |
| `make test` | sets up a Python environment (numpy, scipy, matplotlib, pytest) and runs the tests of the measurement code and the model |
| `make signoff` | draws both stages and runs `signoff run signoff/alfos.toml`, every testbench at every corner; `CONFIG=signoff/alfos_cds.toml` or `CONFIG=signoff/alfos_gain5.toml` signs off one drawn stage alone |
| `make layout` | draws both stages into `build/layout/alfos_cds.gds` and `build/layout/alfos_gain5.gds` (`make layout-png` also renews their pictures in `doc/`) |
| `make offset-corners` | 30 offset mismatch samples at slow_cold and fast_hot, too long for CI (doc/sweeps.md) |
| `make crossings` | chain, offset (in both ranges), range and clock-generator benches at the crossings of the ranges, and the chain with p1 late, outside CI (doc/sweeps.md) |
| `make leakage` | offset at fast_hot with one virtual-ground junction doubled, outside CI (doc/sweeps.md) |
| `make model-temperature` | the model bench at tt from -40 to 125 C, block runs at each temperature (doc/sweeps.md) |
| `make model-spectrum` | the model bench at tt, then `doc/model_spectrum.png`, the model's output spectrum over 2^16 samples |
| `make figures RUN=FOLDER` | the datasheet plots of the chain, the offset samples and the step, from one sign-off run's records |

`.ci/run` runs the tests, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending`, the time of each configuration and its own.

## Files

| Path | Content |
|---|---|
| `cells/` | the blocks, and `alfos_top.sp`, the analog chain |
| `layout/` | Magic scripts that draw the CDS stage and the gain-5 stage, and the geometry procedures that both source |
| `rtl/alfos_seq.sv` | phase sequencer |
| `rtl/tb/`, `scripts/logic.sh` | self-checking sequencer testbench and its runner |
| `flow/` | OpenROAD flow script for the sequencer on sky130hd, with its constraints |
| `benches/` | plate model, shared chain harness, one ngspice deck for each figure, the CDS stage bench, the copies used by the recorded sweeps, and the model's block decks (`benches/model/`) |
| `sweeps/` | corners of the crossings run and its common-mode print, outside CI |
| `alfos/` | measurement code run after each deck (`python3 -m alfos.benches BENCH`), the behavioural model and its bench (`model.py`, `model_bench.py`), and the plots |
| `tests/` | pytest cases of the measurement code and the model (inputs in `tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configurations of the chain and of each drawn stage, and the pending list |
| `doc/` | design review, design notes, datasheet with its plots, recorded sweeps |
| `scripts/` | logic bench runner and the layout picture script |
