# ALFOS datasheet

ALFOS reads a silicon Hall plate that is spun orthogonally at 200 kHz. The plate is biased with 200 uA from a cascoded PMOS source, and its sense contacts are reversed in the second orientation, so the Hall voltage changes sign between the phases and the plate offset does not. The CDS stage takes its reference in orientation I and amplifies the change in orientation II, which subtracts the two readings and removes the plate offset and the offset of its own amplifier together. The gain-5 stage stores its own offset on its feedback capacitor while it autozeroes. The converter reads OUTP - OUTN at the falling edge of the sample strobe, one tick before the plate switches back, and sees 100 times the plate's Hall voltage.

## Pins of alfos_top

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 4.5 to 5.5 V, 5 V devices (g5v0d10v5) |
| VDD18 | supply | 1.62 to 1.98 V, clock inputs and their level shifters |
| VSS | supply | ground |
| IBIAS | input | reference current, 10 uA drawn out of the pin |
| C1 to C4 | analog | Hall plate contacts, in order round the plate |
| SPIN | input, 1.8 V | orientation II when high |
| AZC | input, 1.8 V | CDS autozero, gated with orientation I inside |
| AZA | input, 1.8 V | gain-5 autozero, gated with orientation I inside |
| OUTP, OUTN | output | differential output, common mode 0.5 VDD, for a converter of 2 pF per side |

The sequencer alfos_seq (rtl/alfos_seq.sv) drives SPIN, AZC and AZA from a 3.2 MHz clock and gives the converter strobe.

| Sequencer port | Function |
|---|---|
| clk | 3.2 MHz, one tick of 312.5 ns |
| rst_n | asynchronous reset, active low: tick 0, spin low, both autozeros high, no strobe |
| spin | high in ticks 8 to 15 |
| az_cds | high in ticks 1 to 5 |
| az_amp | high in ticks 1 to 6 |
| sample | high in tick 14, read at its falling edge, from the fifth period after reset |

## Orientations

| Phase | Bias current | Sense, + and - | Plate reading |
|---|---|---|---|
| p1 (orientation I) | C1 to C3 | C2, C4 | V_H + V_off |
| p2 (orientation II) | C2 to C4 | C1, C3 | -V_H + V_off |

The bias switches are driven by the complements of the other phase, so the plate current always has a path through the non-overlap gap.

## Figures

All figures are from `.ci/run` in a clean clone of commit 69caa99 on 2026-12-23 (745 s on 8 cores) and the spec/table.md of each configuration. Every chain figure is simulated with the extracted CDS stage in the whole chain, and the other blocks are schematic. The verdict of signoff/alfos.toml was SIGNOFF OPEN, because model_gain is not measured and stands in signoff/pending, and that of signoff/alfos_cds.toml was SIGNOFF PASS.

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
| Nonlinearity over +/-50 mT (linearity, stretch) | at most 0.1 % | not measured, no model yet | model |
| Model against transistors on gain (model_gain) | within +/-0.5 % | not measured, no model yet | model |
| Sequencer bench failures (logic) | 0 | 0 | RTL in Icarus |
| Sequencer setup / hold slack, slow and fast, 5% derate | at least 0 ns | 248.0 / 0.233 ns | routed sky130hd netlist |
| Sequencer routing violations (route_drc) | 0 | 0 | routed sky130hd netlist |
| CDS stage alone, gain on V_H (cds_gain, own row) | 19.5 to 20.5 V/V | 19.92 to 19.94 V/V | extracted CDS stage, all corners |
| CDS stage DRC (Magic and the kit's KLayout deck) and LVS | no error, match | no error, match | drawn CDS stage, 31,439 um2, 2,251 fF of extracted wiring |

The noise figure is an estimate from .noise in a frozen amplifying phase, with the sense switches' channel noise put back as 4kT Ron because the PDK's fully-on 5 V NMOS gives undefined noise in .noise. It does not contain the sampled kT/C noise on Cs, about 32 uV rms per sample at the plate by hand calculation. The sequencer's input and output delays in the flow are a budget of 20% of the clock period each (flow/alfos_seq.sdc), since the specification gives none.

## Layout of the CDS stage

The stage is 137 um wide and 229.5 um tall (31,439 um2). The folded-cascode OTA sits at the bottom with its input pair in a common-centroid row and its own n-well tied to the tail. The switch row lies above a routing channel, and the 48 MIM units form an 8 by 6 common-centroid array inside a ring of 32 dummy units at the top. Both halves are mirrored about the vertical centre line. The virtual grounds cross the outputs once in the channel, on metal4 over metal3, and the extraction gives about 1.0 fF from each virtual ground to its output beyond the feedback units, against the 2 fF of the gain budget. Ports are labelled on metal: the clocks, VCM1, IB, INP and INN at the left and right edges, VDD and VSS on the side straps, and OUTP and OUTN on their channel tracks.

![CDS stage layout](alfos_cds_layout.png)

The picture is made by `make layout-png` from the GDS that `make layout` draws.
