# ALFOS datasheet

ALFOS reads a silicon Hall plate for a linear current sensor. The plate is biased with 200 uA from a cascoded PMOS source and spun orthogonally at 200 kHz, and its sense contacts are reversed in the second orientation, so the Hall voltage changes sign between the phases and the plate offset does not. The CDS stage takes its reference in orientation I and amplifies the change in orientation II, which subtracts the two readings and removes the plate offset and the offset of its own amplifier together, with a gain of 20 on one orientation's Hall voltage. The gain-5 stage stores its own offset on its feedback capacitor while it autozeroes and takes its reference one tick after the CDS autozero opens, so the charge that the CDS switch injects is cancelled. The converter reads OUTP - OUTN at the falling edge of the sample strobe, one tick before the plate switches back, and sees 100 times the plate's Hall voltage.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 4.5 to 5.5 V (5 V devices, g5v0d10v5) |
| VDD18 | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Reference current out of IBIAS | 10 uA |
| Sequencer clock | 3.2 MHz, one tick of 312.5 ns, 16 ticks a period |
| Plate | 7.5 kOhm across each contact pair, 0.082 /T, 200 uA, offset up to +/-4.36 mV |
| Field | +/-50 mT, full scale 6.15 mV of Hall voltage and 615 mV at the output; +/-200 mT with RANGE high, full scale 24.6 mV of Hall voltage and the same 615 mV at the output |
| Converter load | 2 pF per side |

## Pins of alfos_top

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 5 V supply |
| VDD18 | supply | clock inputs and their level shifters. Every 5 V phase is low while it is absent |
| VSS | supply | ground |
| IBIAS | input | reference current, 10 uA drawn out of the pin |
| C1 to C4 | analog | Hall plate contacts, in order round the plate |
| SPIN | input, 1.8 V | orientation II when high |
| AZC | input, 1.8 V | CDS autozero, gated with orientation I inside |
| AZA | input, 1.8 V | gain-5 autozero, gated with orientation I inside |
| RANGE | input, 1.8 V | +/-200 mT range (chain gain 25) when high, from the sequencer's range output |
| OUTP, OUTN | output | differential output, common mode 0.5 VDD |

## Sequencer alfos_seq

The sequencer (rtl/alfos_seq.sv) drives SPIN, AZC and AZA from the clock and gives the converter its strobe.

| Port | Function |
|---|---|
| clk | 3.2 MHz |
| rst_n | asynchronous reset, active low: tick 0, spin low, both autozeros high, no strobe |
| spin | high in ticks 8 to 15 |
| az_cds | high in ticks 1 to 5 |
| az_amp | high in ticks 1 to 6 |
| sample | high in tick 14, read at its falling edge, from the fifth period after reset |
| range_in | asynchronous chip pin, +/-200 mT range when high, through a two-flop synchroniser |
| range | to RANGE. Takes the synchronised range_in on the edge that starts tick 1, so it moves only while the gain-5 stage autozeroes. Low in reset |

## Temperature compensation alfos_tcomp

The compensation block (rtl/alfos_tcomp.sv) scales the converter's Hall code x by a polynomial in its temperature code t, y = x (G0 + G1 (t - T0) + G2 (t - T0)^2), on one shared multiplier. A start pulse takes x and t, and y is valid 12 clocks later. Every rounding step rounds half up, and y saturates to 16 bits. The coefficients come from the trim memory and must hold still during a run. alfos/tcomp.py is a bit-exact model of it, which writes the bench's vectors.

| Port | Width | Format |
|---|---|---|
| clk, rst_n | 1 | 3.2 MHz, reset active low |
| start | 1 | takes x and t; ignored while a run is in flight |
| x | 16 | signed Hall code |
| t | 16 | signed temperature code |
| g0 | 18 | unsigned, LSB 2^-16 (0 to 4) |
| g1 | 19 | signed, LSB 2^-28 per temperature code |
| g2 | 20 | signed, LSB 2^-41 per temperature code squared |
| t0 | 16 | signed, as t |
| y | 16 | signed, rounded and saturated |
| valid | 1 | one clock, y is new |

Over 4 to 40 temperature codes per kelvin, alpha from 0 to 1e-3 /K and -40 to 125 C, the formats and internal rounding move a full-scale result by at most 0.0043 % in the model (tests/test_tcomp.py holds it under 0.02 %).

## Temperature sensor alfos_temp

The sensor (cells/alfos_temp.sp) gives the converter a delta-VBE voltage, VTP - VTN = (kT/q) ln 8, at a gain of 1. A PMOS mirror feeds IB/4 to one vertical PNP (VTP) and IB/4 to a group of eight (VTN), each with its base on the substrate. The single unit sits in the middle of a 3 by 3 common-centroid array inside a ring of dummies. VTP and VTN drive the converter's 2 pF per side. In scratch runs over the three processes, -40 to 125 C and 4.5 to 5.5 V, both stayed below 0.84 V, and VTN falls below 0.51 V at 125 C. The sensor's bench (benches/temp_sensor.sp) prints only VTP - VTN and its slope, so no signed-off figure is given for either output alone. The sensor is drawn and signed off alone (signoff/alfos_temp.toml) and is not part of alfos_top yet.

| Port | Function |
|---|---|
| VDD, VSS | 5 V supply, substrate |
| IB | bias current of about 10 uA, sunk by the bias block |
| VTP, VTN | differential output, 53.7 mV at 27 C and 0.179 mV/K ideally |

The kit's PNP model makes the slope 1.1 to 2.3 % steeper than (k/q) ln 8 (temp_slope row, CI run of 68edfad), which the two-point trim takes up. One code of the 16-bit converter over +/-1.25 V is 0.21 K.

## Trim of the sensitivity

A part is trimmed at 27 C and 125 C. At each temperature the converter reads the Hall code at +50 and -50 mT and the sensor's temperature code. T0 is the 27 C temperature code and G0 is 1, so the compensated code at 27 C is the raw one. G1 follows from the 125 C reading, and G2 is tied to G1^2 / G0, the inverse of a sensitivity that is linear in temperature, so one trim serves any alpha from 0 to 1e-3 /K. The design constant for the chain's own curvature is 0.

The trim bench (alfos/tcomp_bench.py, row tcomp_error) does this on transistors at each corner's process and supply, with the plate's n-well coefficients and alpha = 1e-3 /K, the sensor beside the chain, and an ideal 16-bit bench converter over +/-1.25 V. It then runs rtl/alfos_tcomp.sv in Icarus on the -40 C codes and checks the RTL against the bit-exact model. In the CI run of 8c75957 the raw sensitivity fell by 6.66 to 6.67 % from 27 C to -40 C, and the compensated sensitivity at -40 C was -0.008 % (tt), -0.031 % (slow_cold) and -0.019 % (fast_hot) from the 27 C target. The temperature code moves by about 4.8 codes per kelvin at a gain of 1.

The model's record of the trim (`make model-temperature`; doc/sweeps.md, compensation over temperature) trims the model at tt, with its parameters from block runs and the extracted sensor's output at each temperature, for alpha = 0, 0.5e-3 and 1e-3 /K, and checks it at -40, 0, 85 and 125 C. Every compensated sensitivity lay within 0.03 % of the 27 C target, where one code of the Hall reading is about 0.006 % (run of 2026-12-24 on the working tree after commit 07dc6ac, model):

![sensitivity over temperature before and after compensation, model](tcomp_model.png)

## Phase timing

| Phase at 5 V | High during | Function |
|---|---|---|
| p1 | ticks 0 to 7 | orientation I: bias C1 to C3, sense C2 (+) and C4 (-), the plate reads V_H + V_off |
| p2 | ticks 8 to 15 | orientation II: bias C2 to C4, sense C1 (+) and C3 (-), the plate reads -V_H + V_off |
| pa | ticks 1 to 5, and p1 | CDS autozero |
| pb | ticks 1 to 6, and p1 | gain-5 autozero, Cf2's output plate at VCM2 |
| sample | tick 14 | read at its falling edge, one tick before the spin edge |
| pr | range and not pb | joins the output plates of the gain-5 range bank to the outputs; low while VDD18 is absent |

In reset the sequencer holds tick 0, and the first four periods after its release give no sample strobe while the common-mode loops settle. The CDS stage's CMFB refresh capacitor is four times its hold capacitor, so a common-mode error of the CDS output falls to a fifth every period, and at the first strobe after a power-up it lies within 10 mV of its settled level (startup_cm row).

The non-overlap gap between p1 and p2 is made at the 5 V gates, 16.4 to 17.5 ns at the three sign-off corners, 11.7 ns at fs, -40 C, 5.5 V and VDD18 = 1.62 V, and 23.9 ns at sf, 125 C and 4.5 V (block runs of alfos_clkgen, doc/design_notes.md). The sense switches break before they make. Each orientation's bias switches close on the other phase's delay tap, at least 3 ns after the last sense switches have opened (sense_bias_gap row), and open only once the other orientation's bias switches have closed, so the plate current always has a path through the gap. Every sampling instant lies a full tick from every plate switching edge.

## Range mode

With RANGE high the chain gain is 25, so +/-200 mT gives the same 615 mV of full scale at the output as +/-50 mT in the normal range. The CDS stage keeps its gain of 20, because its input sees at most 24.6 mV at 200 mT and its output then swings 492 mV differential. The gain-5 stage becomes a gain-1.25 stage. Each side has a bank of three 0.2 pF MIM units whose top plates sit on the virtual ground for good. While pr is high their bottom plates join the output, so the feedback capacitor grows from one unit to four. Otherwise they sit on VCM2 and only lower the feedback factor from 1/6 to 1/9.

The sequencer takes RANGE into its range register only on the clock edge that raises az_amp, and pr is held low through the gain-5 autozero. Every bank plate is therefore on VCM2 whenever the stage stores its offset, and the first sample after a change is already in the new range. No sample is blanked. A chain driven past its range (the +/-50 mT range at 400 mT) reads correctly again in the first period after the field comes back, because every period starts from an autozero.

## Figures

Every figure in this section is from `.ci/run` in a clean clone of commit 8c75957 on 2026-12-24, with an empty HOME (1,643 s on 8 cores, 1,441 s of it for signoff/alfos.toml), read from the spec/table.md of each configuration. Every row was met, and every configuration ended with SIGNOFF PASS with its planted faults caught. The source column says whether a figure comes from a transistor run with both drawn stages extracted in the whole chain (the other blocks schematic, with estimated wire loads), from a stage alone, or from the model. Rows marked as the project's own are not rows of the specification. The noise on the schematic, 17.92 nV/rtHz at fast_hot, is a recorded run in doc/sweeps.md.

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

The noise row is an estimate from .noise in a frozen amplifying phase, with the sense switches' channel noise put back as 4kT Ron, because the PDK's fully-on 5 V NMOS gives undefined noise in .noise. It does not contain sampled noise, which the model gives below. The input and output delays of the digital top (sequencer and compensation) in the flow are a budget of 20% of the clock period each (flow/alfos_digital.sdc), since the specification gives none.

## Behavioural model

The model (alfos/model.py) solves both switched-capacitor stages once per period, side by side, from charge conservation on their virtual grounds between the opening of each autozero and the sample. Each OTA needs the input that its open-loop transfer gives for the differential output, so finite gain and its dependence on swing are in it. Settling is that of two first-order stages in cascade from the spin edge to the sample. The charge that each autozero switch leaves, the charge that the phase lines couple onto the virtual grounds, kT/C on every sampling capacitor, and white OTA and plate noise read through the closed-loop bandwidth are in it too. Its parameters come from the model bench at the same corner, which reads every capacitor of both stages from the netlist that is signed off (both drawn stages as extracted, their fingers merged) and runs the decks of benches/model: the plate current, common mode and sense switches from the bias block and spin matrix, a DC sweep of each OTA's open-loop transfer in its stage, a transient of each stage in its running phases for the closed-loop gain, the injection step and the settling, and a .noise run of each stage. One parameter is fitted: the capacitance that the OTA's input devices add on the output side of each virtual ground, so that the model reproduces each stage's closed-loop gain in its block run. In the CI run of the figures above it came out within 0.05 fF of zero in the CDS stage and at 0.80 to 0.88 fF in the gain-5 stage. It takes no mismatch, and nothing from the transistor gain run that it is compared with.

The model's figures from the same CI run, in its bench's log at each corner:

| Corner | Model gain | Transistor gain deck | model_gain | Deficit, model / transistors | Nonlinearity | Offset, both signs | Noise per output sample at the plate |
|---|---|---|---|---|---|---|---|
| tt | 99.309 V/V | 99.306 V/V | +0.0143 % | 0.691 / 0.694 V/V | 0.00016 % | -0.817 uV | 16.1 uV rms (131 uT) |
| slow_cold | 99.380 V/V | 99.374 V/V | +0.0151 % | 0.620 / 0.626 V/V | 0.00024 % | -0.592 uV | 13.8 uV rms (112 uT) |
| fast_hot | 99.166 V/V | 99.161 V/V | +0.0159 % | 0.834 / 0.840 V/V | 0.00028 % | -1.314 uV | 19.1 uV rms (155 uT) |

The noise per output sample is the rms of 4096 seeded samples at zero field, referred to the plate. Spread over the 100 kHz below half the sample rate it is 43.7 to 60.4 nV/rtHz, 3.0 to 3.3 times the .noise estimate, because the output is a sample and the noise of the cascade's closed-loop bandwidth, about 3 MHz, folds into it. The model's offset is the asymmetry of the drawn stages alone, since it takes no mismatch. Its offset over temperature and its spectrum are recorded in doc/sweeps.md.

The model's output spectrum at tt over 2^16 samples, with a 20 mT sine at 1010 Hz and every noise source on (`make model-spectrum`, run on 2026-12-23 on commit 56ed8b1, doc/sweeps.md). The floor is the noise per sample spread over the 100 kHz below half the sample rate, and no harmonic of the tone stands above it:

![model spectrum](model_spectrum.png)

## Plots

Each plot is made by a committed script. `make figures RUN=FOLDER` draws the first three from the records of one whole sign-off run, here the CI run above (both stages extracted, tt).

The output samples of the chain against the field (function_tt), and their error against 100 times the plate's own Hall voltage:

![chain at tt](chain_tt.png)

The residual offset of the 30 mismatch samples of the offset row, for both plate-offset signs:

![offset of the mismatch samples](offset_samples.png)

The step from 0 to 50 mT (step row). The field rises in 1 us from tick 10 of period 5, and the first sample after the step subtracts a reading taken before it:

![step response](step_tt.png)

## Layout of the CDS stage

The stage is 137 um wide and 242.3 um tall (33,197 um2). The folded-cascode OTA sits at the bottom with its input pair in a common-centroid row and its own n-well tied to the tail. The switch row lies above a routing channel, and the capacitor array sits on top inside a ring of 34 dummy units. Its lowest row holds the eight refresh units of the CMFB, next to their switches, and the six rows above hold Cs, Cf and the hold capacitors in a common-centroid pattern with two inner dummies. Both halves are mirrored about the vertical centre line. The virtual grounds cross the outputs once in the channel, on metal4 over metal3, and the extraction gives about 1.0 fF from each virtual ground to its output beyond the feedback units, against the 2 fF of the gain budget. Ports are labelled on metal: the clocks, VCM1, IB, INP and INN at the left and right edges, VDD and VSS on the side straps, and OUTP and OUTN on their channel tracks.

![CDS stage layout](alfos_cds_layout.png)


## Layout of the gain-5 stage

The stage is 96.8 um wide and 265.1 um tall (25,665 um2), with 278 extracted devices and 2,499 fF of extracted wiring. The Miller OTA sits in the middle in one n-well and p-tap ladder, with the input pair and its dummy fingers at the top, the CMFB sense pairs and restart sources below it, and the output drivers at the bottom. The two Miller capacitors lie side by side under the OTA, each with its nulling resistor. The switch row lies above a routing channel, and the 18 active MIM units (5 Cs2, 1 Cf2 and 3 bank units per side) and one dummy per side form a common-centroid array of 5 by 4 inside a ring of dummy units at the top. Each side holds two adjacent rows around its own top-plate channel, and the N side is the mirror image of the P side. The extraction gives 0.64 fF from groundn to OUTP and 0.74 fF from groundp to OUTN against 200 fF of Cf2, and 27.6 and 27.5 fF from the two virtual grounds to VSS. Ports are labelled on metal in the top cell, and so are the nets that testbenches probe (groundp, groundn, drivep, driven, platep, platen, rangep, rangen).

![gain-5 stage layout](alfos_gain5_layout.png)

The chain benches simulate both stages from Magic's flat extraction with the parallel fingers of each device merged into one multi-finger device, 121 devices in the CDS stage and 99 in the gain-5 stage; every capacitor and labelled net is kept (doc/sweeps.md, run time with both stages drawn). The CDS stage's probed nets vgn, vgp, cmc and cmref are labelled in its top cell for that extraction.

## Layout of the temperature sensor

The sensor is 38.2 um by 46.0 um (1,757 um2). The 5 by 5 PNP array at the kit's 6.44 um pitch holds the unit in the middle, the group of eight around it and sixteen dummies outside, in a p-tap guard ring. The PMOS mirror is one common-centroid row with a dummy at each end, in its own n-well with a VDD tap ring.

![temperature sensor layout](alfos_temp_layout.png)

The pictures are made by `make layout-png` from the GDS that `make layout` draws (signoff/alfos_gain5.toml and signoff/alfos_temp.toml check each block's DRC in Magic and KLayout, its LVS, and its own row at every corner).
