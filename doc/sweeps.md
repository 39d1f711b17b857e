# Recorded sweeps

These runs are too long for CI and are made by hand with a make target. Each section says whether it ran the schematic, the extracted CDS stage or the model.

## Offset with mismatch at the extreme corners

`make offset-corners`, run on 2026-12-22 with the cells, offset deck, harness and post script as committed in 57ff385. It ran the offset bench on the schematic, before the CDS stage was drawn, with 30 fixed-seed mismatch samples at slow_cold and at fast_hot, both plate-offset signs in each run, so 120 values in all.

| Corner | Residual offset at the plate, least to greatest | Live-chain gain |
|---|---|---|
| slow_cold, 30 samples | -2.35 to +4.71 uV (sigma 1.35 uV) | 99.72 to 99.97 V/V |
| fast_hot, 30 samples | -4.74 to +5.67 uV (sigma 1.94 uV) | 99.65 to 99.92 V/V |
| slow_cold, no mismatch | +0.32 to +0.50 uV | 99.83 V/V |
| fast_hot, no mismatch | -0.34 to -0.31 uV | 99.75 V/V |

Every value lies within the specification's 100 uV. Note that the kit models no junction-leakage mismatch, so a leakage difference between the two CDS virtual grounds at 125 C is not in these figures.

## Crossings of the ranges

The chain and offset benches also run once at the crossings of the specification's ranges that the three sign-off corners leave out. `make crossings` runs them from sweeps/crossings.toml, which reuses the project's decks and post scripts under corners of its own, so CI never runs it. After the offset post script, `python3 -m sweeps.common_mode` prints the output common mode of the +50 mT segment and its distance from VCM2.

| Crossing | Process | VDD | VDD18 | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| fs_cold | fs | 5.5 V | 1.62 V | -40 C | high |
| sf_cold | sf | 4.5 V | 1.62 V | -40 C | low |
| sf_hot | sf | 4.5 V | 1.62 V | 125 C | high |
| ss_cold | ss | 5.5 V | 1.62 V | -40 C | low |
| ff_hot | ff | 4.5 V | 1.98 V | 125 C | high |
| tt, p1 late | tt | 5.0 V | 1.8 V | 27 C | typical |

In the last case p1 trails p1b at the spin matrix's gates. Copies of the chain and offset decks (benches/chain_skew.sp, benches/offset_skew.sp) include benches/top_skew.sp, a copy of alfos_top in which p1 reaches the spin matrix through a lumped wire of 2 kOhm and 1 pF, while p1b is still driven from the near end. Measured at mid-rail on the spin gates, p1 trails p1b by 1.93 ns at its rising edge and 1.56 ns at its falling edge, and the wire delays p1 by 2.58 ns. A capacitor on p1 alone can't do this, because the p1b driver takes its input from the same net: with 1, 2 and 4 pF on p1, p1b still trailed p1 by 0.55 to 1.52 ns. The copies run at a 0.5 ns step (see the time step section below).

`make crossings` was run on 2026-12-23 from 03:06 to 03:14 UTC on commit d9eb216, with these files changed or added and not committed: benches/harness.sp (clock and reset load, see below), Makefile, sweeps/crossings.toml, sweeps/common_mode.py, benches/top_skew.sp, benches/chain_skew.sp and benches/offset_skew.sp. From the CDS layout work, cells/alfos_cds.sp and cells/alfos_ota_fc.sp were without their estimated wire loads, and benches/chain.sp and benches/offset.sp ran at a 10 ns step. Every crossing passed the function row (5 % of full scale), the offset row (+/-100 uV) and the offset bench's live-chain check (90 to 110 V/V, common mode within 0.2 V of VCM2).

| Crossing | Chain error, % of full scale | Offset with +4.36 / -4.36 mV at the plate | Live-chain gain | Output common mode (from VCM2) | Run time, chain / offset |
|---|---|---|---|---|---|
| fs_cold | 0.168 | -0.26 / +0.08 uV | 99.84 V/V | 2.757 V (+7.4 mV) | 64 / 45 s |
| sf_cold | 0.258 | -1.49 / -1.83 uV | 99.78 V/V | 2.244 V (-6.3 mV) | 65 / 49 s |
| sf_hot | 0.308 | -0.12 / +0.00 uV | 99.70 V/V | 2.263 V (+12.8 mV) | 58 / 48 s |
| ss_cold | 0.214 | -0.30 / -0.29 uV | 99.82 V/V | 2.752 V (+2.7 mV) | 61 / 56 s |
| ff_hot | 0.324 | -0.22 / -0.23 uV | 99.68 V/V | 2.272 V (+22.1 mV) | 61 / 69 s |
| tt, p1 late, 0.5 ns | 0.486 | +6.39 / +4.91 uV | 100.03 V/V | 2.513 V (+13.3 mV) | 260 / 197 s |

Run times are wall-clock for one run on one thread, with three runs at a time. The same target on the committed tree (cells with their wire loads, decks and harness at 2 ns, only the new sweep files added), run at 02:09 UTC the same day, also passed:

| Crossing | Chain error, % of full scale | Offset with +4.36 / -4.36 mV at the plate | Live-chain gain | Output common mode (from VCM2) |
|---|---|---|---|---|
| fs_cold | 0.301 | +4.60 / +3.40 uV | 99.86 V/V | 2.757 V (+7.5 mV) |
| sf_cold | 0.195 | -0.62 / -0.83 uV | 99.81 V/V | 2.244 V (-6.2 mV) |
| sf_hot | 0.308 | +0.20 / +0.13 uV | 99.69 V/V | 2.263 V (+12.9 mV) |
| ss_cold | 0.207 | +1.45 / +0.52 uV | 99.83 V/V | 2.753 V (+2.8 mV) |
| ff_hot | 0.323 | -0.12 / -0.06 uV | 99.68 V/V | 2.272 V (+22.2 mV) |
| tt, p1 late, 2 ns | 0.692 | -21.6 and -25.7 uV | 99.57 V/V | 2.513 V (+13.4 mV) |

Those runs took 76 to 82 s (chain) and 57 to 60 s (offset).

The late p1 is the only case that moves the figures by more than a few microvolts. At p1's falling edge the orientation II bias switches close on the same edge that opens the orientation I sense switches, so for a moment the plate's source and sink drive the sense contacts. Even without skew, senn falls from 0.79 to 0.08 V (probe run at tt, 2 ns step). With p1 late at the spin gates, senn reaches 0.03 V, senp rises to 0.92 V, and the CDS outputs swing to 1.13 and 3.22 V while they hold. The held charge should come back exactly, but the offset of this case depends on the step, as the table below shows, so its figure is only good to a few microvolts. Against the same runs without skew, p1 late adds about +1 to +7 uV to the offset, which is of the order of the 5 uV that the offset budget allows for edge skew.

| Step | Offset with +4.36 / -4.36 mV, p1 late | Without skew |
|---|---|---|
| 2 ns | -21.6 and -25.7 uV | -0.36 / -0.13 uV |
| 0.5 ns | +6.39 / +4.91 uV | +1.74 / +1.82 uV |
| 0.25 ns | +2.44 / +8.30 uV | +1.60 / +1.69 uV |

The 2 ns skew figures are from the 02:09 run and the others from scratch copies of the offset decks with the step changed, on the tree of the 03:06 run. The chain error of this case moves the same way: 0.692 % at 2 ns, 0.486 % at 0.5 ns and 0.284 % at 0.25 ns (480 s of CPU time), against 0.218 % without skew at 0.5 ns.

### Both stages drawn, both ranges

`make crossings` ran again on 2026-12-23 from 18:13 to 18:35 UTC (1,278 s) on the tree of commit dd88015, with both stages simulated from their merged extractions and, for the first time, the range bench and the offset bench in range mode at every crossing. The post scripts' three common-mode checks were merged into one helper during the run (commit a395fb1), with the same logic. Run times are wall-clock for one run on one thread, three runs at a time.

| Crossing | Chain error | Offset, +4.36 / -4.36 mV | Live-chain gain | Output common mode (from VCM2) | Run time, chain / offset |
|---|---|---|---|---|---|
| fs_cold | 0.632 % | -3.07 / +0.50 uV | 99.389 V/V | 2.761 V (+11.4 mV) | 102 / 79 s |
| sf_cold | 0.842 % | -4.41 / +0.04 uV | 99.193 V/V | 2.239 V (-10.4 mV) | 93 / 69 s |
| sf_hot | 0.829 % | -2.83 / +0.32 uV | 99.186 V/V | 2.259 V (+9.2 mV) | 95 / 62 s |
| ss_cold | 0.791 % | -4.58 / +0.10 uV | 99.243 V/V | 2.755 V (+4.7 mV) | 106 / 67 s |
| ff_hot | 0.852 % | -3.14 / +0.22 uV | 99.173 V/V | 2.269 V (+19.5 mV) | 95 / 74 s |

In range mode (the range bench, and the offset bench with range_mode = 1):

| Crossing | Range gain, +200 / -200 mT | Range error | Start-up, mode changes, over-range | Output at 400 mT over 100 V_H | Offset, +4.36 / -4.36 mV | Live-chain gain | Run time, range / offset |
|---|---|---|---|---|---|---|---|
| fs_cold | 24.914 / 24.917 V/V | 0.343 % | 6, 2 and 2, 1 periods | 0.992 | -3.17 / +0.34 uV | 24.917 V/V | 171 / 80 s |
| sf_cold | 24.878 / 24.884 V/V | 0.486 % | 6, 2 and 2, 1 periods | 0.911 | -4.96 / -0.43 uV | 24.886 V/V | 158 / 77 s |
| sf_hot | 24.868 / 24.870 V/V | 0.530 % | 6, 2 and 2, 1 periods | 0.687 | -2.86 / +0.32 uV | 24.875 V/V | 160 / 78 s |
| ss_cold | 24.892 / 24.897 V/V | 0.434 % | 6, 2 and 2, 1 periods | 0.978 | -4.79 / -0.16 uV | 24.897 V/V | 179 / 83 s |
| ff_hot | 24.866 / 24.868 V/V | 0.537 % | 6, 2 and 2, 1 periods | 0.681 | -2.94 / +0.44 uV | 24.875 V/V | 159 / 77 s |

Every range row's bar holds at every crossing: gain 24.375 to 25.625 V/V, at most 2 periods for a mode change, 3 after the over-range and 10 from start-up, and the offset within +/-100 uV. At 400 mT in the +/-50 mT range the output clips at 0.68 to 0.99 of 100 V_H, lowest at 4.5 V, and the next period after the field comes back already reads within 1 %. The range error is a typical-corner row, and the worst crossing stays under a quarter of its 2.5 %.

The clock generator's gaps at the spin matrix gates at the same crossings:

| Crossing | Sense-to-bias gap | p1-p2 gap | Run time |
|---|---|---|---|
| fs_cold | 10.03 ns | 12.79 ns | 15 s |
| sf_cold | 12.43 ns | 15.60 ns | 15 s |
| sf_hot | 21.20 ns | 25.86 ns | 14 s |
| ss_cold | 11.27 ns | 14.10 ns | 11 s |
| ff_hot | 19.18 ns | 23.57 ns | 14 s |

With p1 late at tt (0.5 ns step), the skew copies read 1.88 ns of skew at the rising edge and 1.52 to 1.53 ns at the falling edge, a chain error of 0.754 % and an offset of -3.39 / +0.56 uV with a live-chain gain of 99.271 V/V (488 and 354 s).

## Sense-to-bias gap of the clock generator

Each orientation's bias switches run on their own phases (bias1, bias1b and bias2, bias2b), and the clock generator hands the plate current over inside the p1-p2 gap. At every spin edge the last sense switches open, the next orientation's bias pair closes on the delay tap that also releases the next phase, the old pair opens once the new pair's last gate has switched, and the next phase rises once the old pair is open. The testbench benches/clkgen_gap.sp drives alfos_top from 1.8 V pulses through two 1.8 V inverters per input, with the plate, its well capacitance and the converter load, at a spin period cut to 1 us, and reads four spin edges (two of each direction) at the spin matrix gates at a 0.5 ns step. A switch counts as open with its NMOS gate below 10% of VDD and its PMOS gate above 90%, and as closing from the first gate to pass those levels the other way. A bias pair counts as closed with both gates past 90% (NMOS) and 10% (PMOS). Each figure is the smallest of the four edges, and the deck stops with an error when an edge is missing.

| Figure | From | To |
|---|---|---|
| sense_bias_gap_ns | last sense gate of the old phase open | first bias gate of the new orientation closing |
| bias_overlap_ns | new bias pair closed | first bias gate of the old orientation leaving its closed level |
| bias_sense_gap_ns | old bias pair open | first sense gate of the new phase closing |
| nonoverlap_gap_ns | old phase falling through VDD/2 | new phase rising through VDD/2 |

The three sign-off corners ran on 2026-12-23 at 12:33 UTC with `signoff sim` on a copy of signoff/alfos.toml that adds the bench and the sense_bias_gap row (extracted CDS stage, schematic gain-5 stage). The crossings ran at 12:37 UTC with `signoff sim sweeps/crossings.toml clkgen_gap --corner fs_cold,sf_cold,sf_hot,ss_cold,ff_hot -j 2` (extracted CDS and gain-5 stages, as that file lists them). The p1-late case is a copy of the deck that includes benches/top_skew.sp first and reads p1 at the spin matrix end of its wire. Every run passed the row's 3 ns.

| Corner | sense_bias_gap_ns | bias_overlap_ns | bias_sense_gap_ns | nonoverlap_gap_ns |
|---|---|---|---|---|
| tt | 14.44 | 0.79 | 0.03 | 17.83 |
| slow_cold | 14.48 | 0.77 | 0.06 | 17.72 |
| fast_hot | 15.36 | 0.92 | -0.04 | 19.12 |
| fs_cold | 10.03 | 0.55 | 0.01 | 12.79 |
| sf_cold | 12.48 | 0.71 | 0.04 | 15.63 |
| sf_hot | 21.20 | 1.19 | 0.09 | 25.86 |
| ss_cold | 11.27 | 0.64 | 0.03 | 14.10 |
| ff_hot | 19.26 | 1.06 | 0.07 | 23.67 |
| tt, p1 late | 8.62 | 0.83 | | 16.49 |

The handover levels are the logic thresholds of the gates that wait on bias1b or bias2b, so by the 10% and 90% levels above the old pair opens just as the new sense switches start to close (bias_sense_gap_ns within 0.1 ns of zero). At that point the sense NMOS gate is at 10% of VDD, which is below the contact level of about 0.75 V, so that switch does not yet conduct. The p1-p2 gap is about 2.5 ns longer than with the bias gates on the phase complements. Run at the same step, that earlier connection gave -1.10 ns of sense-to-bias gap at tt, on a copy of the cells with those gates.

### Offset with p1 late after the mend

Copies of benches/offset_skew.sp with only the maximum step changed ran with `signoff sim` on a copy of sweeps/crossings.toml at tt on 2026-12-23 between 12:13 and 12:31 UTC (schematic CDS stage, the same post scripts). They also read senn between the fall of p1 at the spin gates and the rise of p2, in the period from 50 us.

| Maximum step | Offset with +4.36 / -4.36 mV at the plate | Live-chain gain | senn before the edge, lowest in the gap |
|---|---|---|---|
| 10 ns | +0.11 / -0.03 uV | 99.82 V/V | 0.732 V, 0.600 V |
| 2 ns | -0.01 / +0.00 uV | 99.82 V/V | 0.731 V, 0.619 V |
| 0.5 ns | -0.01 / -0.00 uV | 99.82 V/V | 0.733 V, 0.600 V |

The three steps agree within 0.14 uV, against -26 to +8 uV before the mend. The remaining dip of senn in the gap is the charge that the opening sense switches inject, the same on senp and senn to within 50 mV.

## Virtual-ground leakage at 125 C

The offset budget gives 5 uV to switch leakage on the virtual grounds over 2.5 us at 125 C. The kit models no junction-leakage mismatch, so `make leakage` runs a copy of the offset bench (benches/offset_leak.sp) at fast_hot in which ngspice's `alter` scales the source junction of XMAZNP, the NMOS autozero switch whose source is vgn, by junction_scale (0.5 um2 and 3 um times the scale). It runs once at a scale of 1, the unmodified chain, and once at 2. The deck prints the junction that was simulated and the mean junction current (ibs, as ngspice reports it) of the four autozero switches from 30 to 40 us. It runs with `--schematic`, because `alter` names the device by its schematic instance.

| junction_scale | XMAZNP source junction | NMOS junction current, vgn / vgp | PMOS junction current, vgn / vgp | Offset with +4.36 / -4.36 mV at the plate | Live-chain gain |
|---|---|---|---|---|---|
| 1 | 0.5 um2, 3 um | -12.31 / -12.31 pA | -4.69 / -4.69 pA | +0.10 / -0.35 uV | 99.757 V/V |
| 2 | 1.0 um2, 6 um | -24.25 / -12.31 pA | -4.69 / -4.69 pA | +3.14 / +3.92 uV | 99.757 V/V |

`make leakage` was run on 2026-12-23 at 03:14 UTC on the tree of the crossings run above (benches/offset_leak.sp at 2 ns), and took 75 and 82 s. Doubling one junction draws 11.9 pA more from vgn and moves the offset by +3.0 and +4.3 uV. By hand, 11.9 pA over the 2.8 us from pa falling to the sample, on Cf = 0.4 pF and divided by the CDS gain of 20, gives 4.2 uV. A scratch copy of the deck at a 0.5 ns step gave +0.39 / +0.40 uV and +3.93 / +4.64 uV, a shift of +3.5 and +4.2 uV, so the shift does not hang on the step. The leakage line of the budget now rests on this run for a 2:1 junction mismatch at 125 C.

## Time step of the chain benches

With its step cut to 0.5 ns, the chain deck stopped at tt at 2.1875 us, the seventh clock edge, where az_amp first falls, with 'timestep too small' (6.25e-22 s) on the branch of the VDD18 ramp source. The failure had nothing to do with VDD18. Scratch copies of the chain deck run to 12 us gave:

- 100 nF on VDD18: past that edge, then stopped at 2.5 us, spin's first edge, on the spin bridge's output branch;
- 100 pF on VDD18, or a bridge threshold of 0.85 V in place of 0.9 V: stopped at 2.1875 us as before;
- a 0.25 ns step, 1.1 ns clock edges, or 1 pF on the clock input: ran.

The clock and reset were straight 1 ns ramps from 50 Ohm into bridge inputs that load nothing, and the bridges add 1 ns delays and 1 ns ramps. With a 0.5 ns step the corners of those edges, the bridge events and the time points all fall on one grid, and a failing step of 6.25e-22 s is rounding at 2 us, so we take it that an event landed within rounding of an accepted time point. The harness now puts 1 pF of pin and wire on the clock and reset inputs. A board would also decouple VDD18, but a capacitor at the pin filters the rail18 bench's 10 MHz edges (0.5 Ohm and 100 nF make 50 ns), so VDD18 keeps its 0.5 Ohm and no capacitor.

After the mend the chain runs at every step we tried. These are scratch copies of the chain deck with only the step changed, run at tt on 2026-12-23 between 02:41 and 03:00 UTC with the mended harness and the CDS cells without their wire loads.

| Maximum step | Chain error, % of full scale | Transient CPU time | Time points | Largest output sample difference from the 0.5 ns run |
|---|---|---|---|---|
| 0.5 ns | 0.2176 | 254 s | 216971 | |
| 2 ns | 0.1920 | 100 s | 78264 | 230 uV (2.3 uV at the plate) |
| 10 ns | 0.2179 | 54 s | 40370 | 345 uV (3.5 uV at the plate) |
| 20 ns | 0.2223 | 56 s | 39691 | 390 uV (3.9 uV at the plate) |

The offset bench is more sensitive to the step than the chain error, because it reads microvolts. With the same cells and harness:

| Maximum step | Offset at tt, +4.36 / -4.36 mV | Offset at fs_cold |
|---|---|---|
| 10 ns (deck as run by the crossings) | -0.22 / -0.48 uV | -0.26 / +0.08 uV |
| 2 ns | -0.36 / -0.13 uV | +4.30 / +5.71 uV |
| 0.5 ns | +1.74 / +1.82 uV | +5.96 / +5.87 uV |
| 0.25 ns | +1.60 / +1.69 uV | |

At fs_cold the 10 ns step reads about 6 uV below the 0.5 ns run, and 2 ns about 1.5 uV.

The clock load moves the clock edges by about 50 ps, which no block of the chain should notice. Copies of the chain deck at 2 ns with the old and the mended harness, run side by side, gave 0.1908 and 0.1920 % at tt and 0.1879 and 0.1900 % at slow_cold, and no output sample moved by more than 99 uV at tt or 105 uV at slow_cold (1.05 uV at the plate). We take this as the numerical noise of a chain output sample. The rail18 bench's response is only tens to hundreds of microvolts at the output, and its two quiet reference periods alone differ by up to 100 uV. Copies of the rail18 deck with the old and the mended harness, run side by side, gave:

| Run | Old harness | Mended harness |
|---|---|---|
| tt | 102.78 dB | 108.08 dB |
| slow_cold | 96.24 dB | 98.73 dB |
| tt, mismatch samples 1 to 3 | 118.68, 102.57, 95.66 dB | 122.44, 101.98, 93.34 dB |
| slow_cold, mismatch samples 1 to 3 | 100.06, 95.96, 90.81 dB | 100.60, 95.29, 90.73 dB |

The largest change of the disturbed samples is 50 uV at the output (tt, sample 3), inside the 99 to 105 uV by which the clock load moves the chain's samples, so the mend moves no rail18 figure beyond its noise.

## Time step of the chain benches with the extracted CDS stage

Once the CDS stage is drawn, every chain bench simulates its extraction, which holds every finger as a device and about 250 wiring capacitors, so a run at a 2 ns step took about twice as long as on the schematic. We timed the offset and gain benches at tt with the extracted stage and every step from 0.5 to 20 ns, and repeated 2 and 10 ns with reltol = 1e-4 as a reference. These are scratch copies of the committed decks with only the step (and the tolerance) changed, run with `signoff sim` on 2026-12-23 between 02:25 and 03:10 UTC, with the layout, cells and harness of the commit that drew the stage. Run times are wall-clock for one run on one thread, with two to four runs at a time.

| Maximum step | Offset, +4.36 / -4.36 mV at the plate | Live-chain gain | Gain bench, +50 / -50 mT | Offset run | Gain run |
|---|---|---|---|---|---|
| 0.5 ns | +2.96 / +5.80 uV | 99.553 V/V | 99.503 / 99.593 V/V | 333 s | 235 s |
| 1 ns | +0.53 / +3.40 uV | 99.537 V/V | 99.518 / 99.546 V/V | 191 s | 140 s |
| 2 ns | -0.98 / +1.60 uV | 99.555 V/V | 99.525 / 99.529 V/V | 104 s | 74 s |
| 5 ns | -0.82 / +1.54 uV | 99.538 V/V | 99.509 / 99.557 V/V | 89 s | 71 s |
| 10 ns | -2.65 / +0.82 uV | 99.531 V/V | 99.480 / 99.577 V/V | 56 s | 41 s |
| 20 ns | -2.76 / +0.19 uV | 99.534 V/V | 99.468 / 99.575 V/V | 50 s | 38 s |
| 2 ns, reltol = 1e-4 | -2.19 / +0.53 uV | 99.572 V/V | | 165 s | |
| 10 ns, reltol = 1e-4 | -2.81 / -0.04 uV | 99.572 V/V | 99.513 / 99.609 V/V | 121 s | 89 s |

The figures do not converge as the step shrinks. At the default reltol of 1e-3 the 0.5 ns run lies furthest from the tighter-tolerance runs. We take this to be charge error that grows with the number of time points in a period, since the finer steps add time points and nothing else. The 10 ns run at the default tolerance lies within 0.9 uV of the reltol = 1e-4 runs, and every gain lies within 0.1% of every other. The fs_cold figures of the crossings section above, 6 uV apart between 10 and 0.5 ns, show the same drift. Every chain transient therefore caps its step at 10 ns. The remaining numerical scatter, about +/-3 uV in offset and +/-0.05% in gain, is small against the specification's 100 uV and 2.5%.

The other transient benches at tt with the extracted stage, at the old and the new step:

| Bench | Figure at 2 ns (rail18: 1 ns) | Figure at 10 ns | Run time at the old step | Run time at 10 ns |
|---|---|---|---|---|
| chain | 0.473 % | 0.504 % | 162 s | 101 s |
| psrr | 97.6 dB | 95.9 dB | 229 s | 139 s |
| step | 2 periods | 2 periods | 90 s | 54 s |
| idd | 0.987 mA | 0.987 mA | 54 s | 34 s |
| rail18 | 95.0 dB (99.3 dB at 2 ns) | 96.3 dB | 186 s | 75 s |
| startup | 1 and 6 periods | 1 and 6 periods | 172 s | 118 s |
| cds_gain (stage alone, 0.5 and 2 ns) | 19.933 / 19.933 V/V | 19.932 V/V | 65 / 18 s | 5 s |

The rail18 figure is the response of a few tens of microvolts at the output and moves by a few dB between any two runs. It is a stretch row with 45 dB of margin.

From these times a whole `signoff run signoff/alfos.toml` needs about 4,900 s of CPU time: about 620 s a corner for the three corners, 1,700 s for the 30 offset samples and 900 s for the psrr and rail18 mismatch samples, plus the flow and the logic bench. That is about 11 minutes on 8 cores and 45 minutes on 2. The time that `.ci/run` prints for each configuration is in the README.

## Noise on the schematic and on the extracted stage

The specification asks for the noise figure on the schematic and extracted. The noise bench was run with `signoff sim signoff/alfos.toml noise --corner tt,slow_cold,fast_hot --schematic` on 2026-12-23 at 02:46 UTC (the CDS cells without their estimated wire loads), and on the extracted stage with the same command without `--schematic` at 04:29 UTC, after the operating-point attempt with a junction gmin of 1e-10 was added to the deck (doc/design_notes.md).

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 15.74 nV/rtHz | 16.05 nV/rtHz |
| slow_cold | 14.02 nV/rtHz | 14.29 nV/rtHz |
| fast_hot | 17.92 nV/rtHz | 18.29 nV/rtHz |

Both are .noise estimates in a frozen amplifying phase with the sense switches put back as 4kT Ron, and neither contains the sampled kT/C noise.

## Model records

The behavioural model (alfos/model.py) takes its parameters from the block decks that its bench (alfos/model_bench.py) runs at the corner and temperature given, and the same bench runs the gain deck on transistors beside it. These records are outside CI. Both targets were run on 2026-12-23 between 06:06 and 06:10 UTC on commit 56ed8b1, whose CI run in a clean clone gave the model figures of the three sign-off corners (README and datasheet).

### Gain and offset over temperature

`make model-temperature` runs the model bench at tt (5.0 V, VDD18 1.8 V) at five temperatures, so every block deck and the transistor gain deck run at that temperature.

| Temperature | Model gain | Transistor gain deck | model_gain | Deficit ratio | Nonlinearity | Offset, +4.36 / -4.36 mV | CDS / gain-5 open-loop gain | Noise per output sample |
|---|---|---|---|---|---|---|---|---|
| -40 C | 99.621 V/V | 99.559 V/V | +0.118 % | 0.860 | 0.00006 % | -0.008 / -0.008 uV | 42,472 / 42,837 | 16.1 uV (131 uT) |
| 0 C | 99.601 V/V | 99.541 V/V | +0.115 % | 0.870 | 0.00014 % | -0.008 / -0.008 uV | 34,035 / 37,067 | 17.1 uV (139 uT) |
| 27 C | 99.586 V/V | 99.536 V/V | +0.098 % | 0.893 | 0.00013 % | -0.008 / -0.008 uV | 28,520 / 33,829 | 17.7 uV (144 uT) |
| 85 C | 99.544 V/V | 99.499 V/V | +0.085 % | 0.909 | 0.00016 % | -0.008 / -0.008 uV | 18,989 / 27,412 | 18.9 uV (153 uT) |
| 125 C | 99.504 V/V | 99.475 V/V | +0.067 % | 0.945 | 0.00019 % | -0.008 / -0.008 uV | 13,256 / 23,692 | 19.5 uV (159 uT) |

The gain falls by 0.12 V/V from -40 to 125 C in the model and by 0.08 V/V on transistors. In the model about half of the fall comes from the CDS OTA, which loses two thirds of its gain, and most of the rest from the fitted device capacitance and the gain-5 OTA. The model's offset is -0.008 uV at every temperature. Without mismatch the two halves of both stages are equal in the netlist but for the drawn wiring at the CDS virtual grounds (117.8 and 116.8 fF to quiet nodes), the plate common mode is the same in both orientations, and the injection and clock charges that the block runs give are equal on both sides, so the model has almost nothing to turn into offset. It takes no mismatch: its capacitor unit comes from one kit capacitor, and its block decks run without mismatch. The offset with mismatch therefore stays with the transistor runs (offset row and `make offset-corners`). The one fitted parameter, the capacitance of the input devices on the output side of each virtual ground, came out at 0.12 to 0.19 fF (CDS) and 0.14 to 0.20 fF (gain-5) over these temperatures.

### Compensation over temperature

`make model-temperature` now also runs the sensor's own bench on its extraction at the same five temperatures (signoff/alfos_temp.toml, temp_sensor) and then `python3 -m alfos.compensation`. For each plate alpha it puts the plate's coefficients on the model's plate (the current-related sensitivity follows 1 + alpha (T - 27 C), and the arms the n-well's tc1 and tc2, which move only the plate's voltage), reads the model's chain output at +50 and -50 mT and the sensor's output through the trim bench's ideal 16-bit converter, trims at 27 C and 125 C with the trim bench's own procedure (G0 = 1, G2 = G1^2 / G0), and applies the compensation block's arithmetic (alfos.tcomp, bit-exact to the RTL). It was run on 2026-12-24 between 04:27 and 04:30 UTC on the working tree after commit 07dc6ac, at tt (5.0 V, VDD18 1.8 V), with the model's parameters from block runs at each temperature.

The sensor read 42.237, 49.511, 54.431, 65.024 and 72.348 mV at -40, 0, 27, 85 and 125 C, and the model's gain was 99.349, 99.326, 99.309, 99.265 and 99.221 V/V (transistor gain deck 99.347, 99.314, 99.308, 99.263 and 99.218 V/V, model_gain +0.010 to +0.024 %).

| Alpha | G0, G1, G2, T0 (codes) | -40 C raw / compensated | 0 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 0 | 65536, 321, 3, 1427 | +0.025 / -0.013 % | +0.012 / +0.000 % | -0.028 / +0.003 % | -0.056 / +0.000 % |
| 0.5e-3 /K | 65536, -27726, 23461, 1427 | -3.326 / -0.025 % | -1.339 / -0.009 % | +2.871 / +0.000 % | +4.843 / +0.000 % |
| 1e-3 /K | 65536, -56198, 96381, 1427 | -6.674 / -0.003 % | -2.690 / +0.009 % | +5.769 / -0.028 % | +9.735 / +0.000 % |

Every compensated figure lies within 0.03 % of the 27 C sensitivity, where one code of the Hall reading is about 0.006 %. At alpha = 0 the raw drift is the chain's own, 0.08 % over the range, and the trim leaves it at 0.013 %. For alpha = 1e-3 /K the trim bench on transistors at tt gave -0.0125 % at -40 C in the CI run of 07dc6ac and -0.008 % in that of 8c75957, against -0.003 % in the model. The plot is doc/tcomp_model.png in the datasheet.

### Long output spectrum

`make model-spectrum` runs the model bench at tt and then `python3 -m alfos.model spectrum`, which drives the model with a 20 mT sine at 1010 Hz (331 cycles in 2^16 samples) and every noise source on, and plots the plate-referred density of the output samples with a Hann window (doc/model_spectrum.png). The floor is white at about 35 dB above 1 nV/rtHz, near the 55.9 nV/rtHz that the noise per sample gives, and no harmonic of the tone stands above it, as the nonlinearity of 0.00013 % leads one to expect. The model's OTA noise is white, because the autozero removes the flicker part below the spin rate, so the spectrum shows no rise at low frequency.

### Noise per output sample against the .noise estimate

The model bench prints the rms of 4096 seeded output samples at zero field, referred to the plate. These figures are from the CI run of commit 56ed8b1, beside the noise row of the same run.

| Corner | Per sample, at the plate | In field | Spread over 0 to 100 kHz | .noise at 100 kHz (noise row) |
|---|---|---|---|---|
| tt | 17.66 uV rms | 143.5 uT rms | 55.9 nV/rtHz | 16.05 nV/rtHz |
| slow_cold | 15.09 uV rms | 122.6 uT rms | 47.7 nV/rtHz | 14.29 nV/rtHz |
| fast_hot | 21.00 uV rms | 170.5 uT rms | 66.4 nV/rtHz | 18.29 nV/rtHz |

A sample holds the plate's and the CDS OTA's noise twice over the cascade's closed-loop bandwidth of about 3 MHz (at the gain-5 reference and at the sample) and the kT/C of the gain-5 sampling capacitors, so it carries 3.3 to 3.6 times the density that .noise gives at 100 kHz. The kT/C that the CDS autozero leaves on Cs, about 22 uV rms at the plate at tt by hand, is in both readings of the gain-5 stage and cancels, which a pytest case of the model checks.

## Model in range mode and under the one-sided Cs2 slip

These runs were made on 2026-12-23 between 09:27 and 09:48 UTC at tt with `signoff sim signoff/alfos.toml model --corner tt` (and the probe decks named below), on scratch copies of the project except the clean run. The range-mode runs are on the working tree of the range-mode work, which is commit 6d74173 with the range bank in alfos_gain5, the RANGE pin in the chain and harness, `range_mode` in the gain deck, and the model and its decks as they land with this section. Unless a subsection says otherwise, every figure is with the extracted CDS stage and the schematic gain-5 stage.

### Range mode

The model bench now runs the gain deck twice, once as it stands and once with `range_mode = 1`, which drives RANGE high and reads +/-200 mT.

| Figure | Model | Transistor gain deck | Model against transistors |
|---|---|---|---|
| Gain, +/-50 mT | 99.577 V/V | 99.506 / 99.586 V/V | +0.053 % |
| Gain in range mode, +/-200 mT | 24.914 V/V | 24.910 / 24.914 V/V | +0.012 % |
| Nonlinearity, +/-50 mT | 0.00014 % | | |
| Nonlinearity in range mode, +/-200 mT | 0.00098 % | | |

The range-mode nonlinearity is about seven times that of the normal range because the CDS output swings to 492 mV, four times as far along the CDS OTA's transfer. The CDS open-loop sweep now reaches +/-0.64 V and the transfer is fitted over +/-0.55 V, where it left 1.1 nV of residual.

### Cs2 slip

tests/faults/gain5_cs2_short.patch leaves one of the five Cs2 units out on the side that feeds OUTP. Before the model was mended, on a scratch copy of commit 6d74173 (no range bank) with the patch applied, the model gave 88.771 V/V at both field signs and the transistor gain deck 84.468 V/V at +50 mT and 90.379 V/V at -50 mT, 3.99 % apart at +50 mT.

Two probe runs on that copy wrote the CDS outputs and the gain-5 virtual grounds beside the output: a copy of the gain deck as it stands, and one that starts the CDS hold node at its DC level (`.ic v(xtop.xcds.cmc)=1.4621`). The CDS output common mode at the sample less that at the gain-5 reference (mid tick 7) was:

| Periods read by the gain deck | 5 | 6 | 8 | 9 |
|---|---|---|---|---|
| Gain deck as it stands | -130.1 mV | -76.8 mV | -35.7 mV | -28.6 mV |
| Hold node started at its DC level | -6.3 mV | -13.8 mV | -19.3 mV | -20.3 mV |
| CDS block run, settled | -21.65 mV | | | |

The deck as it stands starts with the CDS outputs at VDD, and the common-mode error, still 0.22 V at the reference of period 5, halves once a period at the share of the CMFB on p2. A least-squares fit of the output of periods 4 to 9 of both probe runs (12 readings) to a gain, a coefficient on that common-mode step and a constant gave 88.73 V/V, 0.225 and -2.90 mV, with every residual under 0.1 mV. The gain that is left agrees with the model within 0.05 %.

With the range bank and the mended model, on a scratch copy of the working tree with the patch applied, the same model bench gave:

| Run | +50 mT | -50 mT | +200 mT, range mode | -200 mT, range mode |
|---|---|---|---|---|
| Transistor gain deck | 80.514 V/V | 91.877 V/V | 21.701 V/V | 22.502 V/V |
| Model without the common-mode step | 88.442 V/V (+9.85 %) | 89.668 V/V (-2.40 %) | 22.187 V/V (+2.24 %) | 22.368 V/V (-0.60 %) |
| Model with the step of its block run | 86.780 V/V (+7.78 %) | 91.331 V/V (-0.60 %) | 22.083 V/V (+1.76 %) | 22.471 V/V (-0.14 %) |
| Model at the common mode of the transistor run | 80.512 V/V (-0.003 %) | 92.123 V/V (+0.267 %) | 21.689 V/V (-0.056 %) | 22.520 V/V (+0.079 %) |

The last line is what the bench prints (gain_error_pct = 0.267, range_gain_error_pct = 0.079). The two lines above it were worked out from the same run's parameters.json and records, with the model's common-mode step set to zero or left at its block value. In that run the step was -103.3 and -32.0 mV in the normal range and -103.8 and -31.7 mV in range mode. The bank on VCM2 puts 8 and 9 units on the two virtual grounds, which makes the slip more sensitive to the common mode than it was without the bank. The model's own gain is 89.055 V/V (22.277 V/V in range mode), so model_gain_vv still fails under the slip.

### Extreme corners with the drawn gain-5 stage

Once the gain-5 stage had its layout key, the same command ran at slow_cold and fast_hot (09:49 to 10:05 UTC, working tree of the range-mode work), so the block decks and both gain decks simulated the extracted gain-5 stage. The decks ran unchanged on it.

| Corner | Model gain | Transistor gain | gain_error_pct | Range-mode model / transistors | range_gain_error_pct | range_inl_pct | Model offset |
|---|---|---|---|---|---|---|---|
| slow_cold | 99.344 V/V | 99.194 V/V | -0.182 | 24.902 / 24.889 V/V | +0.027 | 0.00334 | -5.47 uV |
| fast_hot | 99.117 V/V | 98.786 V/V | +0.232 | 24.877 / 24.856 V/V | +0.049 | 0.00079 | -8.79 uV |

The extracted stage puts 43.0 fF from groundn to VSS and 26.4 fF from groundp, so the virtual grounds differ by 15 fF in all. The model turns the CDS common-mode step across the spin edge (-15.2 mV at slow_cold, -31.4 mV at fast_hot) into the offsets above through that difference, the same path as the Cs2 slip on a small scale.

### Run time of the model bench

| Tree | Wall time | CPU time | Gain deck | Range-mode gain deck | Block decks |
|---|---|---|---|---|---|
| Commit 6d74173 | 244 s | 224 s | 164 s | | 74 s |
| Range-mode work | 259 s | 401 s | 201 s | 165 s, beside the block decks | 53 s |
| Range-mode work, drawn gain-5 stage (12:11 UTC) | 313 s | 529 s | 216 s | 216 s, beside the block decks | 88 s |

The range-mode gain deck runs beside the block decks, so the bench holds two ngspice runs at once at most. The first two runs shared the machine with other runs, so their wall times are good to about 10 %. On the drawn gain-5 stage at tt the model gave 99.270 V/V against 99.240 V/V (gain_error_pct = 0.0067) and 24.896 against 24.895 V/V in range mode (range_gain_error_pct = -0.0034), with range_inl_pct = 0.001.

## Time step of the range bench

The range bench (benches/range.sp) runs 150 us, the longest chain transient, so its step was checked before it landed. Scratch copies of the deck with the step cap changed ran with `signoff sim` at tt on 2026-12-23 between 09:40 and 09:52 UTC, on the working tree of the range-mode work with the extracted CDS stage and the schematic gain-5 stage. The 10 ns run is the deck as it stands.

| Step cap | Start-up | Error at tt | Gain, +200 / -200 mT | Mode changes | Over-range | Output at 400 mT against 100 V_H |
|---|---|---|---|---|---|---|
| 5 ns | 6 periods | 0.363 % | 24.909 / 24.912 V/V | 2 and 2 periods | 1 period | 0.988 |
| 10 ns | 6 periods | 0.365 % | 24.909 / 24.913 V/V | 2 and 2 periods | 1 period | 0.988 |
| 20 ns | 6 periods | 0.376 % | 24.906 / 24.914 V/V | 2 and 2 periods | 1 period | 0.988 |

The counts do not move and the gains agree within 0.02 %, so the bench keeps the 10 ns cap of the other chain transients. The 10 ns run took 360 s at tt on the schematic gain-5 stage.

## Run time with both stages drawn, and merged fingers

Magic extracts every finger of a MOS device as a device of its own. With both stages drawn, the chain holds 238 extracted devices in the CDS stage and 278 in the gain-5 stage (222 of them MOS fingers, where the schematic has 43 devices), and a clean-clone CI run of bb63528 took 5,219 s on 8 cores. `make layout` now extracts each drawn stage flat with Magic (scripts/extract.tcl, capacitance only, the settings that signoff's own extraction uses) and writes its simulation netlist with scripts/stage_netlist.py, which puts the ports in the schematic's order and merges the fingers that lie in parallel (same model, gate, bulk, length and finger width, between the same two nets) into one device with nf fingers, the total width and the summed junction areas and perimeters, as the schematics draw them. Every capacitor, resistor, MIM unit and labelled net is kept. That leaves 121 devices in the CDS stage and 99 in the gain-5 stage. The kit draws one mismatch value per device, scaled by 1/sqrt(w l) of the whole device, so a merged device has the spread of the mean of its fingers' draws. signoff/alfos.toml and sweeps/crossings.toml name these netlists with `extracted`, and signoff checks that each matches its schematic; each stage's own configuration still simulates signoff's extraction finger by finger. The nets that benches and the model read inside the CDS stage (vgn, vgp, cmc, cmref) are now labelled in its top cell, since Magic names an unlabelled net by its position.

Every bench of signoff/alfos.toml ran once at tt with `signoff sim ... --corner tt -j 1`, first on Magic's netlists (16:29 to 16:40 UTC on 2026-12-23, tree of 8115d7d with the loop benches' first edits) and then on netlists merged from signoff's extraction (16:45 to 16:53 UTC, working tree of the merge; the project's own extraction replaced it later, see below). Up to eight runs shared the 8 cores. The offset bench holds two runs at tt (the +/-50 mT range and range mode), and both are in its time.

| Bench | Figures, Magic's netlists | Run time | Figures, merged fingers | Run time |
|---|---|---|---|---|
| chain | 0.7512 % | 183 s | 0.7507 % | 90 s |
| offset, both ranges | -2.900 / +0.599 uV, live gain 99.263 V/V | 299 s | -2.901 / +0.639 uV, live gain 99.269 V/V | 129 s |
| gain | 99.188 / 99.292 V/V | 102 s | 99.187 / 99.295 V/V | 49 s |
| psrr | 87.98 dB | 275 s | 88.06 dB | 136 s |
| step | 2 periods | 97 s | 2 periods | 55 s |
| idd | 0.98745 mA | 59 s | 0.98745 mA | 37 s |
| rail18 | 96.19 dB | 141 s | 96.00 dB | 81 s |
| noise | 16.342 nV/rtHz | 17 s | 16.197 nV/rtHz | 10 s |
| startup | 1 and 6 periods | 239 s | 1 and 6 periods | 110 s |
| range | 0.4256 %, 24.894 to 24.897 V/V, 2, 1 and 6 periods | 311 s | the same to the last digit | 143 s |
| clkgen_gap | 14.438 ns | 27 s | 14.438 ns | 17 s |
| model | 99.270 against 99.240 V/V (0.0067 %) | 177 s | 99.270 against 99.241 V/V (0.0074 %) | 70 s |
| cds_loop | no value: the operating point at tt failed | 10 s | 82.996 and 88.502 deg | 12 s |
| amp_loop | no value: the operating point at tt failed | 10 s | 78.283 and 89.311 deg | 14 s |

Every figure that both runs gave agrees within the benches' own scatter (recorded above: about +/-3 uV of offset and +/-0.05 % of gain), and every run time fell by 40 to 60 %. The noise runs found operating points 18 mV apart in the CDS output common mode, which moves the estimate by 1 %.

`signoff sim signoff/alfos.toml` with every bench at tt, no mismatch samples, on the project's own extraction with the CDS labels (17:33 to 17:36 UTC) gave the same figures within the scatter: chain 0.7507 %, offset -2.901 / +0.639 uV, gain 99.193 / 99.293 V/V, psrr 87.92 dB, rail18 96 dB, noise 16.197 nV/rtHz, range-mode offset -3.691 / +0.080 uV, model 99.270 V/V against the transistors within 0.0021 %, cds_dm_pm 82.99 deg, amp_dm_pm 78.29 deg. The fourteen benches took 187 s of wall time on 8 cores.

From the merged times, a corner costs about 960 s of CPU time, the three corners 2,900 s, and the mismatch samples (30 and 5 of offset, 5 of psrr, 3 of rail18) about 3,200 s, so the chain configuration needs about 6,100 s of CPU time before faults, flow and logic: about 13 minutes on 8 cores and 51 minutes on 2. The time that `.ci/run` printed for each configuration is in the README.

## Operating point of the loop benches

With the drawn gain-5 stage, the frozen-phase loop benches (benches/cds_loop.sp, benches/amp_loop.sp) found no operating point at tt in the clean-clone CI run of bb63528. ngspice starts each op from the state that the last one left, so which of the deck's tries converged hung on the tries before it, and a failing try either ended in a transient operating point that leaves the 1 GH paths open or printed an error, which voids the run. Each try now resets the circuit and sets the phases and all of its own settings. Single op runs of each configuration from a fresh start (scratch decks, merged netlists, 16:53 UTC) showed which settings converge:

| Settings | tt amplifying | tt autozero | slow_cold amplifying | slow_cold autozero | fast_hot amplifying | fast_hot autozero |
|---|---|---|---|---|---|---|
| spice3 gmin stepping (200 steps), gmin 1e-12 | yes | transient op | transient op | transient op | transient op | transient op |
| the same with gmin 1e-10 | yes | yes | transient op | yes | yes | yes |
| dynamic gmin stepping, 100 source steps | yes | yes | yes | yes | transient op | yes |
| the same with gmin 1e-10 | yes | transient op | yes | yes | yes | yes |
| source stepping alone (200 steps) | error | error | transient op | error | error | transient op |

"Transient op" is a run that ended in a transient operating point with a held node off its path or a common mode off its reference, and "error" one whose transient operating point failed. The decks try the first line, then the fourth, the second and the third. On the netlists merged from signoff's extraction, `signoff sim signoff/alfos.toml cds_loop amp_loop --corner tt,slow_cold,fast_hot` (16:59 UTC) found tt on the first try in both benches, slow_cold on the second, fast_hot amplifying on the third and fast_hot autozero on the first, with no error. On the project's own extraction (17:36 and 17:42 UTC) tt took the first try, slow_cold the second, fast_hot amplifying the second and fast_hot autozero the first, again with no error: cds_dm_pm 81.3 deg, cds_cm_pm 87.1 deg, amp_dm_pm 69.4 deg and amp_cm_pm 87.5 deg at the worst corner (fast_hot). With signoff's extraction finger by finger in the gain-5 stage (the CDS stage merged), amp_loop found no operating point at any corner (17:19 UTC), which is one more reason for the merged netlists.

The same runs showed a fault in the decks' own checks: when an op failed outright, the vectors that the checks read did not exist, ngspice took each `if` as false, and the bench went on to its ac runs. Every check now names the running state and fails in its else branch, which is the branch that ngspice takes on a condition it can't read.

## Layout slips of the gain-5 stage

The chain configuration names the project's netlists with `extracted`, and signoff simulates such a netlist only when it matches the schematic. A planted layout slip therefore reaches no chain bench: in a scratch copy with tests/faults/gain5_cs2_short.patch applied, `make layout` built the slipped netlist and `signoff sim signoff/alfos.toml model` stopped with "build/merged/alfos_gain5.spice is not an extraction of this cell" (17:14 UTC), and likewise amp_loop under miller_cap_small. Both slips are therefore also planted in signoff/alfos_gain5.toml, where signoff simulates its own extraction of the slipped layout: `signoff run signoff/alfos_gain5.toml` (17:24 UTC, 30 s) caught the Cs2 slip on gain5_gain (4.478 to 4.484 V/V, 1.124 V/V in range mode, at the three corners) and the Miller slip on LVS. The Miller slip leaves the stage gain at 4.975 to 4.983 V/V, so only a loop bench of the chain sees it.

By hand, a scratch copy with the Cs2 slip and the gain-5 stage's `extracted` line taken out of signoff/alfos.toml, so that signoff simulated its own extraction of the slipped stage beside the merged CDS stage, ran the model bench at tt (17:43 UTC): model 89.349 V/V against the transistors' 83.559 V/V at the common mode of their own run (gain_error_pct = 0.1245), and 22.408 against 22.042 V/V in range mode (range_gain_error_pct = -0.0161). model_gain_vv and model_range_gain_vv missed, as the fault requires, and the model agreed with the slipped transistors within 0.5 % in both ranges, but only through the common mode of their own run. The two chain faults then stood in signoff/pending with this record.

### Both slips in the chain configuration

signoff's rule is documented, so the two slips were faults of ours and not of the tool. Each patch now also removes the gain-5 stage's `extracted` line from signoff/alfos.toml, and signoff simulates its own extraction of the slipped stage finger by finger (222 MOS fingers) in the patched copy. `signoff run signoff/alfos.toml --only faults -j 4` ran on 2026-12-23 from 22:59 to 23:20 UTC on the working tree of commit 51b8676 with the new patches, before the CDS stage's refresh capacitor grew (next section). Each fault's log named the slipped netlist: the Miller capacitors read w = 12.2 um in its alfos_gain5.spice, and the model bench's netlist held the Cs2 unit on VSS.

| Fault | Row | Figures under the fault | Time of its rows |
|---|---|---|---|
| miller_cap_small | amp_dm_pm | -0.571 deg at fast_hot, 3 of 6 values under 60 deg (74.9 deg at best) | 199 s |
| gain5_cs2_short | model_gain_vv | 89.22 to 89.42 V/V at the three corners | 883 s |
| az_amp_short, tcomp_rounding | logic | caught | a few seconds |

The faults shared four cores. `--only faults` also starts a clean run of every row on one core, to show that each row passes without the fault, and we stopped that run after the faults had ended. Under the Cs2 slip the model bench's log gave gain_error_pct = 16.7 to 20.3 % (model against transistors), because the gain deck still read a CDS common-mode step of -92 to -118 mV at +50 mT, where the block run gives -16 to -31 mV, and the model no longer takes the transistor run's common mode (next section). The CI run's fault times are in the README.

### Cs2 slip on the settled chain

With the refresh capacitor of four units (next section) the gain deck reads a settled chain. A scratch copy of commit ae05f33 with tests/faults/gain5_cs2_short.patch applied, so that signoff simulated its own extraction of the slipped gain-5 stage beside the merged CDS stage, ran `signoff sim signoff/alfos.toml model --corner tt,slow_cold,fast_hot -j 3` on 2026-12-23 from 23:29 to 23:38 UTC. The model takes its parameters from its block runs alone. Its gain against the transistor gain deck at each field sign, worked out from each corner's parameters.json and records:

| Corner | +50 mT, model / transistors | -50 mT | +200 mT, range mode | -200 mT, range mode | CDS common-mode step, block run / gain run at + and - |
|---|---|---|---|---|---|
| tt | 85.921 / 85.704 V/V (+0.254 %) | 92.848 / 92.775 V/V (+0.079 %) | 22.200 / 22.183 V/V (+0.080 %) | 22.634 / 22.623 V/V (+0.049 %) | -21.30 / -21.86, -20.10 mV |
| slow_cold | 86.974 / 86.824 V/V (+0.172 %) | 91.921 / 91.796 V/V (+0.136 %) | 22.266 / 22.251 V/V (+0.065 %) | 22.576 / 22.560 V/V (+0.070 %) | -15.19 / -15.58, -13.91 mV |
| fast_hot | 84.231 / 84.265 V/V (-0.041 %) | 94.280 / 93.912 V/V (+0.392 %) | 22.086 / 22.084 V/V (+0.008 %) | 22.716 / 22.685 V/V (+0.136 %) | -30.94 / -29.59, -27.58 mV |

The bench printed gain_error_pct = 0.254, 0.172 and 0.392 and range_gain_error_pct = 0.080, 0.070 and 0.136, so the model agrees with the slipped transistors within 0.5 % in both ranges at every corner, while model_gain_vv (89.26 to 89.45 V/V) and model_range_gain_vv (22.40 to 22.42 V/V) miss as the fault requires. What is left is mostly the difference between the CDS common-mode step of the block run and that of the chain, up to 1.4 mV, which the one-sided slip turns into a differential error of about its own size at the output.

### Model and loop benches on both netlists

The benches that the two slips aim at ran at the three corners on the commit ae05f33 tree with both netlists of the gain-5 stage (2026-12-23, 23:21 to 23:31 UTC): on the project's merged netlist with `signoff sim signoff/alfos.toml startup model amp_loop --corner tt,slow_cold,fast_hot -j 5`, and on signoff's own extraction, finger by finger, with `signoff sim` of model and amp_loop on a copy whose gain-5 `extracted` line was removed (`-j 3`). Both ran at once on the 8 cores.

| Corner | Model gain, merged / own | Transistor gain | model_gain | range_gain_error_pct | Deficit ratio | amp_dm_pm | amp_cm_pm |
|---|---|---|---|---|---|---|---|
| tt | 99.309 / 99.309 V/V | 99.309 / 99.309 V/V | 0.0049 / 0.0048 % | 0.0082 / 0.0082 % | 0.9992 / 0.9992 | 78.21 / 78.29 deg | 89.27 / 89.27 deg |
| slow_cold | 99.380 / 99.380 V/V | 99.376 / 99.376 V/V | 0.0134 / 0.0129 % | 0.0145 / 0.0150 % | 0.9939 / 0.9940 | 83.76 / 83.67 deg | 91.15 / 91.13 deg |
| fast_hot | 99.166 / 99.165 V/V | 99.161 / 99.160 V/V | 0.0158 / 0.0169 % | 0.0083 / 0.0082 % | 0.9946 / 0.9942 | 69.36 / 69.46 deg | 87.46 / 87.47 deg |

Both netlists give the same figures within the benches' scatter, and amp_loop found its operating points at every corner on both. With the cores shared, the model bench took 297 to 326 s a corner on the merged netlist and 514 to 563 s on signoff's extraction, and amp_loop 36 to 58 s and 28 to 76 s.

## Common mode at start-up

The switched-capacitor CMFB of the CDS stage shares its refresh capacitors Cr with the hold capacitors Cc on p2, so a common-mode error of the output falls to Cc / (Cc + Cr) of itself at every share. With Cr = Cc it halved once a period. After a reset with the supplies already up, the chain benches started with the CDS outputs near VDD, and the gain deck read a common-mode step of -103 mV across the spin edge against about -22 mV settled. From supplies at 0 V the error was about 0.6 V when reset was released.

The start-up deck now writes the CDS outputs, and its post prints the distance of their common mode at the first sample strobe after reset from its mean at the samples of periods 11 and 12, the last two before VDD18 falls (row startup_cm, at most 10 mV at every corner). The runs were `signoff sim signoff/alfos.toml startup` on 2026-12-23, on commit 51b8676 and on scratch copies of it with the CDS schematic changed, and then on commit ae05f33 with the redrawn stage.

| Run | Cr | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| merged netlists, 22:51 UTC | Cc | 19.447 mV | | |
| schematic stages (`--schematic`), 22:54 UTC | Cc | 14.857 mV | | |
| schematic stages, 22:54 UTC | 4 Cc | 0.174 mV | | |
| merged netlists of the redrawn stage, 23:21 UTC | 4 Cc | 0.264 mV | 0.300 mV | 0.287 mV |

In the last run the common mode just before the release of reset and at the end of each of the next four periods was 2.5576, 2.0987, 2.0072, 1.9871 and 1.9827 V at tt against 1.9815 V settled, so the error falls to about a fifth each period, as Cc / (Cc + 4 Cc) gives. The start-up counts stayed at 6 periods after the supplies come up and 1 period after VDD18 returns, at every corner. The two schematic runs ran side by side and took 193 and 195 s, so the three more units per side cost no bench time.

We weighed the two ways that the plan leaves open before drawing:

| | Precharge of Cc while reset holds the sequencer | Cr of four units per side |
|---|---|---|
| Blocks changed | sequencer (a reset output, its bench and the flow), clock generator (one more level shifter), CDS stage (precharge switches, two ports, switch row redrawn), alfos_top and the harness | CDS stage (three more units per side, one more array row) |
| Area | a few switches and a shifter | 1,758 um2 more, 5.6 % of the stage (31,439 to 33,197 um2) |
| Load | switch junctions on the outputs and on cmc | 0.6 pF more on each CDS output during p2 (Cc + Cr from 0.4 to 1.0 pF), and 0.6 pF more per side on VCM1 when p1 rises |
| Bench time | none expected | none measured (above) |

Three times Cc with a fifth warm-up period would also meet the row (about 4 mV), but it moves the start-up count to 7 and every bench's warm-up with it. The four-unit Cr changes one block, so it was taken. A larger Cr also lowers the hold node's kT/C noise, which is common mode in any case. In the CI run of 17530aa the CDS common-mode margin (cds_cm_pm) fell from 87.1 to 82.4 deg at fast_hot. In the amplifying configuration Cr now adds four units to Cc between the outputs and cmc, so more of the output common mode reaches the cmc gates against their own capacitance and the loop crosses over higher. We take that to be the cause, without a run to show it, and the row keeps 37 deg of margin. With Cr = 4 Cc the CDS gain at the stage bench moved from 19.932 to 19.944 V/V at tt (signoff/alfos_cds.toml), and the extraction gives 1.48 fF (0.77 fF before) from each virtual ground to the other side's Cr top plate, which faces the lowest top-plate bus, and 0.15 fF (0.02 fF before) to the other side's Cr bottom plate.

## CI time with the faults on signoff's extraction

`.ci/run` in a clean clone of commit 17530aa, with an empty HOME, took 2,940 s on 8 cores on 2026-12-23 (23:39 to 00:28 UTC): 2,778 s for signoff/alfos.toml, of which 2,268 s for its rows and 496 s for its four faults, and 42, 67 and 19 s for the CDS stage, the gain-5 stage and the sensor. That is above the 30 minutes aimed at. The wall time of each bench's runs, read from the run folders, added up to about 19,700 s for the rows: offset 7,356 s (39 runs, the 30 and 5 mismatch samples and four extreme-corner runs), psrr 2,848 s (8 runs), startup 1,304 s, range 1,205 s, rail18 1,164 s, chain 872 s, tcomp 737 s, model 605 s, flow 565 s, step 389 s, gain 372 s, clkgen_gap 152 s, idd 82 s, amp_loop 63 s, cds_loop 62 s and noise 26 s. The faults' 496 s are mostly the model bench of gain5_cs2_short on signoff's extraction, finger by finger, at the three corners.

The same benches ran about 2.7 times as long as in the fourth design review's clean-clone run of the previous landing (b93c290, 826 s for the whole chain configuration), which was made on another machine. On this machine the gain bench at tt took 155 s on the netlists of commit 51b8676 (Cr = Cc) and 150 s on those of ae05f33 (Cr = 4 Cc) when both ran side by side with this CI run, and 79 and 87 s when each ran alone (00:14 to 00:40 UTC), against 49 s with up to eight runs at once in the merged-netlist timing above. ngspice's KLU solver in place of the default sparse solver took the gain bench from 87 to 74 s and the offset bench from 133 to 125 s, with the figures within the scatter (scratch copies, 00:37 to 00:45 UTC), which is not enough to bring the run under 30 minutes, so the decks keep the default solver for now.

In the same run the supply rejection rose from 86.8 to 111.1 dB and the rail18 rejection from 91.8 to 115.2 dB against the CI run of 68edfad, and the mismatch rows likewise (104.7 and 105.0 dB). Both fits start at period 4, where the CDS output common mode with Cr = Cc was still some 0.2 V from its settled level and halving each period, so part of its decay through the drawn stages' unequal virtual grounds fell into the fitted sine. We take that to be the cause. No run isolates it.

After the event clock and the 20 ns step (next section), `.ci/run` in a clean clone of commit 07dc6ac, with an empty HOME, took 1,389 s on 8 cores on 2026-12-24 (04:00 to 04:24 UTC), within the 30 minutes: 1,210 s for signoff/alfos.toml, of which 914 s for its 34 rows and 281 s for its four faults, and 52, 81 and 20 s for the CDS stage, the gain-5 stage and the sensor, with 128.8 CPU-minutes in all (318 before). The wall time of each bench's runs, read from the run folders, added up to about 6,600 s: offset 2,547 s (39 runs), psrr 997 s, rail18 522 s, flow 454 s, range 412 s, startup 390 s, model 272 s, chain 242 s, tcomp 227 s, gain 135 s, step 123 s, clkgen_gap 87 s, amp_loop 79 s, cds_loop 68 s, idd 26 s and noise 25 s. The clean clone of 0bfb519 just before (03:18 to 03:43 UTC) had taken 1,471 s, with one offset mismatch sample lost for want of an operating point (doc/design_notes.md, operating point of one mismatch sample); 07dc6ac mended that and changed nothing else. Against the CI run of 17530aa the worst supply rejection moved from 111.1 dB (slow_cold) to 104.2 dB (fast_hot) and its mismatch samples from 104.7 to 100.5 dB, and the rail18 rejection from 115.2 to 101.7 dB (fast_hot) and 105.0 to 98.9 dB; side by side at tt (table in the next section) psrr read 117.5 and 118.3 dB and rail18 115.2 and 134.4 dB. No run here separates the numerics from the change of clock at the extreme corners. All stay 40 dB or more above their rows.

At trtol 3 (single samples and the tolerance, below), a clean clone of commit 124c597 took 1,807 s (05:29 to 05:59 UTC), 7 s over the 30 minutes: 1,200 s of rows and 377 s of faults, most of them the model bench of gain5_cs2_short, whose transistor gain deck waited for its block decks. The model bench now starts both transistor gain decks beside its block decks, and a clean clone of 8c75957 took 1,643 s (06:04 to 06:31 UTC): 1,441 s for signoff/alfos.toml (1,164 s of rows, 261 s of faults), and 55, 89 and 27 s for the CDS stage, the gain-5 stage and the sensor, with 177 CPU-minutes in all. Every configuration ended SIGNOFF PASS, with all 34 rows of the chain configuration met and its four faults caught. At trtol 3 the worst supply rejection read 115.1 dB and rail18 114.0 dB, back near the figures before the change.

## Event clock and the time step of the chain benches

The time points of the offset bench at tt (the deck of commit c74c8e0, 26,094 accepted points in 70.2 us) sat mostly at the clock's edges: 8,596 in the first 10 ns of a tick and 6,601 in the 10 ns after its middle, where the clock falls and nothing but the sequencer's input bridge reads it. A quiet tick took about 79 points, 31 of them at the 10 ns cap. The clock now is an event source (d_osc) that reaches only the sequencer, and the same deck took 15,563 points (60,000 iterations against 87,000), with every tick that switches nothing at the cap. XSPICE also lowers the truncation-error tolerance of the whole circuit from ngspice's 7 to 1 when any event device is present; `set xtrtol=7` keeps the default. Two faults of the co-simulation met on the way are in doc/design_notes.md (chain testbenches): the sequencer needs a reset edge after time zero, and its outputs must follow the clock by more than the largest step.

Convergence of the gain bench at tt on the event clock, scratch copies of the working tree after commit c74c8e0 with only the step and tolerance changed, run with `signoff sim` on 2026-12-24 between 02:50 and 02:56 UTC; the first line is the deck as it was, with the analog clock, run beside them:

| Clock, step cap, trtol | Gain, +50 / -50 mT | Time points |
|---|---|---|
| analog, 10 ns, 1 (deck before) | 99.291 / 99.326 V/V | 18,662 |
| event, 5 ns, 1 | 99.275 / 99.291 V/V | 15,757 |
| event, 10 ns, 1 | 99.289 / 99.324 V/V | 11,089 |
| event, 20 ns, 1 | 99.289 / 99.322 V/V | 8,629 |
| event, 10 ns, 7 | 99.285 / 99.332 V/V | 6,769 |
| event, 20 ns, 7 | 99.285 / 99.332 V/V | 4,217 |

Every gain lies within 0.04 V/V (0.04 %) of every other, inside the scatter of about 0.05 % recorded for the step cap on the extracted stage. The offset bench at tt read -1.22 / +0.99 uV as before, -1.11 / +0.94 uV on the event clock at 10 ns and trtol 1, and -1.47 / +0.65 uV at 20 ns and trtol 7, within the scatter of about 3 uV. The chain decks then ran on the event clock at a 20 ns cap with trtol 7, and run at trtol 3 since the check of single samples below.

The same benches at the extreme corners, deck before against deck now, run side by side with `signoff sim` on 2026-12-24 between 03:09 and 03:14 UTC (deck now on the working tree of that change, deck before on c74c8e0):

| Corner | Gain before | Gain now | Offset before | Offset now | Range-mode offset before | Range-mode offset now |
|---|---|---|---|---|---|---|
| slow_cold | 99.357 / 99.395 V/V | 99.361 / 99.349 V/V | -1.20 / +0.56 uV | -1.14 / +0.63 uV | -1.31 / +0.46 uV | -0.58 / +0.55 uV |
| fast_hot | 99.129 / 99.194 V/V | 99.127 / 99.191 V/V | -1.94 / +0.29 uV | -1.96 / +0.40 uV | -1.89 / +0.44 uV | -1.86 / +0.50 uV |

These took 15.9 CPU-minutes before and 6.0 now.

Every bench that includes the harness, and the model and trim benches that run the gain deck, at tt with no mismatch samples, before and now, both sets at once with four runs each on the 8 cores (2026-12-24, 02:53 to 03:06 UTC). Times are each run's wall-clock seconds under that load:

| Bench | Figures before | Figures now | Run before | Run now |
|---|---|---|---|---|
| chain | 0.7074 % | 0.7219 % | 270 s | 91 s |
| offset (+/-50 mT range, then +/-200 mT range) | -1.22 / +0.99, -1.52 / +0.42 uV | -1.47 / +0.65, -1.02 / +0.57 uV | 205, 136 s | 63, 65 s |
| gain | 99.291 / 99.326 V/V | 99.285 / 99.332 V/V | 146 s | 48 s |
| psrr | 117.54 dB | 118.33 dB | 367 s | 131 s |
| step | 2 periods | 2 periods | 131 s | 43 s |
| idd | 0.98834 mA | 0.98869 mA | 88 s | 33 s |
| rail18 | 115.16 dB | 134.4 dB | 185 s | 123 s |
| startup | 1 to 6 periods, 0.264 mV | 1 to 6 periods, 0.436 mV | 246 s | 138 s |
| range | 6 periods, 0.385 %, 24.904 to 24.907 V/V, 2, 1 periods | 6 periods, 0.3832 %, 24.904 to 24.907 V/V, 2, 1 periods | 301 s | 129 s |
| model | deficit ratio 0.9992, model against transistors +0.0049 % | 0.9989, +0.0111 % | | |
| tcomp | compensated error -0.0109 % | -0.0109 % | | |

The whole set took 43.3 CPU-minutes before and 17.7 now. The rail18 figure is the response of the disturbed samples against two quiet ones, tens of microvolts at the output where two quiet periods alone differ by up to 100 uV (time step of the chain benches, above), so it moves by 19 dB with the numerics while staying 65 dB above its 50 dB row.

### Single samples and the tolerance

The gain averages two samples of each sign, so the check above could not see one sample that strays. The trim bench prints every sample's gain, two at +50 mT and two at -50 mT in each of its three runs, and checks that the two of a sign lie within 0.2 %. In the clean-clone CI run of 03c83c2 it stopped at slow_cold on 99.300 against 98.878 V/V (doc/design_notes.md). Copies of one build (so one order of the extracted capacitors) ran the trim bench at the three corners with each setting on 2026-12-24 between 05:12 and 05:26 UTC:

| Clock, step cap, trtol | Largest difference within a pair (36 samples, 18 pairs) |
|---|---|
| analog, 10 ns, 1 (decks before) | 0.010 V/V |
| event, 10 ns, 1 | 0.010 V/V |
| event, 20 ns, 1 | 0.011 V/V |
| event, 20 ns, 3 | 0.014 V/V |
| event, 20 ns, 7 | 0.017 V/V |
| event, 10 ns, 7 | 0.587 V/V (tt, 125 C run, where the bench stopped), 0.065 V/V at the other corners |

About 0.006 V/V of each difference is the settling from one period to the next, which every setting shows. At trtol 7 single samples stray, by up to 0.43 % in the CI run named above and 0.59 % here, and at 3 they stay close to trtol 1 and to the decks before, so the chain decks now run at trtol 3, 20 ns and the event clock.

## Plate over temperature

benches/plate.sp takes four parameters of the plate instance: nwell (Ohm per square, 1,700 by default), tc1 and tc2 of the arms about 27 C, and alpha, the change of the current-related sensitivity per kelvin about 27 C. Their defaults (1,700, 0, 0, 0) leave the 7.5 kOhm plate of every row. A scratch deck with the plate alone, 200 uA from C1 to C3 and 50 mT, with tc1 = 1.483e-3 /K, tc2 = 7.824e-6 /K2 and alpha = 1e-3 /K (18:38 UTC on 2026-12-23) read 7.500, 9.154 and 7.018 kOhm and a Hall voltage of 6.150, 6.753 and 5.738 mV at 27, 125 and -40 C, as the coefficients give by hand.

`make plate-source` runs benches/plate_source.sp, the bias block and spin matrix in orientation II twice at the same corner, one into the plate of every row and one into a plate on the kit's high n-well (2,160 Ohm per square) with the n-well's coefficients. It was run at 18:39 UTC on the working tree after commit f07c010:

| Corner | Plate | Voltage across it | Current, nominal plate / n-well plate | Change | PMOS source headroom |
|---|---|---|---|---|---|
| sf_hot (4.5 V, 125 C, high resistors) | 11.63 kOhm | 2.327 V | 200.18 / 200.12 uA | -0.033 % | 2.04 V |
| ss_cold moved to 125 C, 4.5 V | 11.63 kOhm | 2.328 V | 200.24 / 200.15 uA | -0.047 % | 2.02 V |
| fs_cold moved to 125 C, 4.5 V | 11.63 kOhm | 2.328 V | 200.21 / 200.14 uA | -0.033 % | 2.03 V |

The plate source holds its current within 0.05 % into the hottest and highest plate, against 0.1 % aimed at.
