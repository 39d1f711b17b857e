# ALFOS

ALFOS is the Hall-plate readout of an automotive linear current-sensor IC on SKY130. The plate is spun orthogonally at 200 kHz with its sense contacts reversed in the second orientation, so the Hall voltage changes sign between the two phases while the plate offset does not. One correlated-double-sampling (CDS) switched-capacitor stage subtracts the two phases. That subtraction cancels the plate offset and the offset of its own amplifier together and gives a gain of 20 on one phase's Hall voltage. An autozeroed gain-5 stage follows, and the chip's converter reads the differential output at the end of the amplifying phase, for a chain gain of 100 from the plate's Hall voltage.

```
 bench 10 uA --> alfos_bias --- 200 uA ---+              VCM1, VCM2
                                          v
 field ------> plate <----> alfos_spin --- senp/senn --> alfos_cds (x20) --> alfos_gain5 (x5) --> OUTP/OUTN --> converter (2 pF per side)
                                          ^                  ^                    ^
 CLK 3.2 MHz --> alfos_seq (RTL) --- spin, az_cds, az_amp --> alfos_clkgen (level shifters, non-overlap) --- p1 p2 pa pb and complements at 5 V
                          `--- sample (converter strobe)
```

The analog blocks are hand-written SPICE on the PDK's 5 V devices (g5v0d10v5) under `cells/`, one block a file. The sequencer is synthesisable SystemVerilog in `rtl/`, and the chain testbenches run it from the RTL in Icarus through ngspice's d_cosim. The plate is a bench model (`benches/plate.sp`) of eight resistors and four current-controlled sources, 7.5 kOhm across each contact pair, 0.082 /T, with +/-4.36 mV of offset at 200 uA.

## Results

Every figure below is from the schematic (estimated wire loads, junction areas on every MOS), taken from the run named in the table. No block is drawn yet, so no figure is from an extracted layout, and none is from the model, which does not exist yet.

RESULTS_TABLE

The output samples of the chain at tt against the field, from `make chain`:

![chain at tt](doc/chain_tt.png)

Open items, including every row not met and every part of the specification not built yet, are listed in `signoff/pending`.

## Use

The project needs ngspice, Icarus Verilog (iverilog), Python 3 with venv, and the sign-off command `signoff`, with the SKY130 PDK under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

| Command | What it does |
|---|---|
| `make chain` | main job: builds the sequencer, runs the chain testbench at tt and writes `build/chain_tt.png` |
| `make test` | sets up a Python environment (numpy, scipy, matplotlib, pytest) and runs the measurement tests |
| `make signoff` | `signoff run signoff/alfos.toml`, every testbench at every corner |

`.ci/run` runs the tests, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and its own run time.

## Files

| Path | Content |
|---|---|
| `cells/` | the blocks, and `alfos_top.sp`, the analog chain |
| `rtl/alfos_seq.sv` | phase sequencer |
| `benches/` | plate model, shared chain harness and one ngspice deck for each figure |
| `alfos/` | measurement code run after each deck (`python3 -m alfos.benches BENCH`) and the plot |
| `tests/` | pytest cases of the measurement code, inputs in `tests/cases/` |
| `signoff/` | the locked limits of the specification, the configuration and the pending list |
| `doc/` | design review, design notes, datasheet |
