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

DATASHEET_TABLE
