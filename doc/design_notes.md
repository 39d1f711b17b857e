# Design notes

Each entry is a failure met while designing, with its cause and the fix. Block figures quoted here come from the block testbenches run during design with plain ngspice and the kit's combined library (not the sign-off settings), unless the entry says otherwise. Chain figures come from `signoff sim signoff/alfos.toml BENCH --corner tt` on the schematic.

## Chain testbenches

- **Sequencer counted extra ticks.** The first chain run at tt lost the sample strobe in two periods, because the sequencer advanced up to three ticks early. The clock entered d_cosim through an adc_bridge with separate low and high thresholds, so a time point inside a 1 ns edge produced an unknown state, and the RTL took 0 to x and x to 1 as two rising edges. The bridge now has one threshold (0.9 V). The chain then met function_tt with 0.19% of full scale.
- **Inline comments.** A `*` after a `.param` broke the plate model. ngspice takes `$` as the inline comment marker.
- **Plate offset not symmetric.** A fixed imbalance resistor of +/-87.5 Ohm gave +4.36 mV but -4.386 mV, because the offset is I R dr / (4 R + dr). The imbalance is now dr = 4 R x / (1 - x) with x = +/-4.36 mV / 1.5 V, which gives +/-4.360 mV exactly.
- **Noise figure read low.** In .noise the channel noise of a fully-on nfet_g5v0d10v5 is undefined (nan), and the total leaves it out. The sense switches of the amplifying phase are such devices. The noise post script lists every undefined device and puts the two sense switches back as 4kT Ron each, with Ron read at the same operating point (96.5 Ohm at tt, adding 1.8 nV/rtHz). The other undefined devices are clock-generator gates, a plate bias switch and CMFB switches, which reach the differential output only through mismatch.
- **Noise operating point off by 52 mV.** Under the sign-off simulator settings the frozen-phase bench put the CDS output common mode 52 mV above VCM1, past the 50 mV check, while the block runs without those settings gave 8 mV. The CMFB reference device had been widened to 2.2 um to make up for a narrow-finger effect seen in the block runs. It is back at 2 um, one sink finger, which gives -18 mV at tt under the sign-off settings.
- **`meas` on a noise plot.** ngspice measures only tran, dc, ac and sp plots. The noise bench starts its sweep at 100 kHz and reads the first point.

- **Operating points of the frozen-phase benches.** ngspice's gmin stepping fails on the whole chain with static phases, and its transient fallback leaves the 1 GH DC paths open, which put the CDS output common mode up to 0.7 V off. The noise and loop benches use gmin steps and source stepping alone, try further iteration limits when the output common modes are off, and fail beyond 50 mV. Every AC run of the loop benches carries its own common-mode error, because each analysis solves its own operating point. The sign-off still notes a transient fallback in those benches, which is the first attempt that the checks reject.
- **Element order matters to the frozen-phase operating point.** Moving the part that the noise, cds_loop and amp_loop decks share (plate, chain, load and DC paths) into one include file changed the element order, and both loop benches then found no operating point at slow_cold and fast_hot. The three decks keep their own copies of that part, so a change to a DC path must be made in all three.
- **Loop gain without a break.** Every feedback net of both stages lies inside a cell, so the loop benches inject AC currents at two or three ports in turn and work the loop gain out of the impedance matrix. On copies of the cells with the nets brought out, this agreed with Tian's probe within 1 deg, except the gain-5 common-mode loop, which reads about 3 deg high because its sense gates sit on the outputs.
- **Loop figures against the block runs.** The CDS autozero margin reads 93 to 102 deg in the chain against 74 to 77 deg in the block runs, because the real load (the gain-5 sampling capacitors behind its autozero switch) turns resistive above about 60 MHz.
- **Sequencer bench blind to a decoded output.** A copy of the RTL that drove sample from combinational logic passed the zero-delay simulation. The logic runner now also synthesises the RTL and counts outputs that are not driven straight from a flip-flop.
- **Frozen-phase operating points on the extracted stage.** With the extracted CDS stage the noise bench found no operating point at slow_cold and fast_hot, and both loop benches none at slow_cold (first clean-clone CI run of the drawn stage). Gmin and source stepping failed and the transient fallback left the DC paths open. Nodesets on the outputs, virtual grounds, cmc and cmref, a DC sweep of VDD before the operating point, and more gmin or source steps did not converge. A junction gmin of 1e-10 in place of 1e-12 converged at slow_cold and fast_hot, though not at tt, so it is now the second attempt in all three decks, after the default one.
- **Chain stopped at a 0.5 ns step.** With its step cut to 0.5 ns the chain stopped at az_amp's first fall with 'timestep too small' on the VDD18 ramp branch. The straight 1 ns clock and reset edges, the bridges' 1 ns delays and the time step fell on one grid. Decoupling VDD18 only moved the stop to the next spin edge. The harness now puts 1 pF of pin and wire on the clock and reset inputs, and the chain runs at 0.5, 2, 10 and 20 ns.
- **Finer step, larger offset error.** On the extracted stage the offset bench read +3 to +6 uV at a 0.5 ns step and -2.7 to +0.8 uV at 10 ns, against -2.8 to +0.5 uV with reltol = 1e-4. At the default tolerance a finer step lands further from the tight-tolerance run, which we take to be charge error that grows with the number of time points in a period. The chain decks cap their step at 10 ns, which also halves their run time (doc/sweeps.md).
- **Sense-to-bias race at the fall of p1.** The orientation II bias switches closed as the orientation I sense switches opened, because their gates ran on p1b and p1, so senn dipped to 0.08 V while the CDS held. With p1 1.6 to 1.9 ns late at the spin gates the CDS outputs reached 1.13 and 3.22 V during the hold, and the offset of that crossing depended on the step (-26 to +8 uV between 2 and 0.25 ns). The bias switches now have their own phases from the clock generator, which hand the plate current from one pair to the other inside the non-overlap gap (see the clock generator section). The p1-late crossing then read +0.11 / -0.03 uV at a 10 ns step, -0.01 / +0.00 uV at 2 ns and -0.01 / -0.00 uV at 0.5 ns (copies of offset_skew on sweeps/crossings.toml at tt, schematic CDS stage, doc/sweeps.md).
- **Common-mode row taken for a wrong unit.** The first run of the start-up row printed 0.26 to 0.30 mV against its 10 mV bar, and the sign-off did not judge it, because a figure so far under its bar looks to it like one printed without its unit's prefix. The bench now lists cm_distance_mv as printed.
- **Sequencer idle on an event clock.** With the clock as an event source (d_osc) in place of an analog pulse through a bridge, the sequencer never left its unknown state unless a clock edge came while reset was low: Icarus does not see an input that changes at time zero, so the reset that is low from the start never reached its flip-flops, and the outputs stayed at the bridges' initial zero. The harness now holds reset high for 5 ns and lets it fall, which resets the sequencer asynchronously before the first clock edge (small scratch decks with the sequencer alone, 2026-12-24).
- **Time reversal in the co-simulation.** With the event clock and a 20 ns step at the tolerance that XSPICE sets, the offset bench at tt stopped with 'time reversal' in the Icarus shim, at 30.3 us with d_osc as the clock and at 40.3 us with a d_source clock read from a file. The sequencer's outputs, due 1 ns after a clock edge that fell inside an analog step, cut that step short, and when the shortened step failed, ngspice went back to a time before the one that Icarus had reached, which the co-simulation can't undo. Its outputs now follow the clock by 30 ns, more than the largest step, so they never fall inside the step that carries the edge, and the offset bench ran at 10 and 20 ns (scratch copies, 2026-12-24). The phases then start 30 ns after each clock edge in every chain bench.
- **Operating point of one mismatch sample.** In the first clean-clone CI run on the event clock (commit 0bfb519), the offset bench's mismatch sample 8 at tt found no operating point: gmin and source stepping failed, as they had with the analog clock, and ngspice's last resort, a transient run of its own, now failed too (copies of that run's deck, 2026-12-24). With a clock read from a file (d_source) that last resort passed but left the sequencer's co-simulation without a single strobe, since the co-simulation can't undo the time it ran through. The chain's DC state holds nodes that only capacitors and open switches reach. With 1 TOhm from every node to ground (rshunt), the conductance of the gmin that ngspice already puts across every junction, dynamic gmin stepping converges for that sample, and the offset and gain at tt moved by less than 0.1 uV and 0.001 V/V.
- **Single samples off at the loose tolerance.** In the clean-clone CI run of 03c83c2 the trim bench stopped at slow_cold, because the two +50 mT samples of its 27 C run read 99.300 and 98.878 V/V, where it asks for 0.2 % at most. The CI run of 07dc6ac, with the same decks, had read 99.309 and 99.186 V/V there. The runs differ only in the order of the extracted capacitors, which Magic writes differently in every clone. The trim bench's twelve samples per corner, run at the three corners on one build (2026-12-24, 05:00 to 05:26 UTC), put the cause in the truncation-error tolerance: two samples of a pair differed by up to 0.59 V/V at trtol 7 (10 ns; 0.017 V/V at 20 ns), and by at most 0.014 V/V at trtol 3, 0.011 V/V at trtol 1 and 0.010 V/V with the analog clock and the decks as they were before. The chain decks now run at trtol 3.

## CDS stage (alfos_cds, alfos_ota_fc)

- **PMOS substrate current at ff and 125 C.** The L = 2 um bin of the 5 V PMOS draws 2.5 to 12 uA of impact-ionisation current per device, which put CMC 380 mV below CMREF. Every PMOS current source moved to L = 4 um.
- **Reference finger.** A lone 2 um reference finger carried about 9% less current per finger than the multi-finger sinks in the block runs, so CMC sat 117 mV low. The reference got a cascode so that its drain matches the sinks. See also the chain entry above on its width.
- **Cascode bias.** The first cascode bias put ncas at 2.6 V and left 1.7 V across the top sources. It was retuned with one long PMOS diode (L = 12 um) and a new NMOS diode stack.
- **OTA gain at 125 C.** The sinks sat at the edge of saturation at sf, 125 C and 4.5 V (74.7 dB). A narrower bottom diode in the ncas stack lets the bias follow the sinks' overdrive. The gain is now at least 79.6 dB over the crossings run.
- **Virtual-ground leakage.** A 2 um NMOS autozero switch leaked 16.6 pA per side at fast_hot. A 1 um switch halves it with no change in phase margin.
- **Transient abort.** The block testbench stopped with "timestep too small" at the pa falling edge at slow_cold. That bench uses gear integration.
- **Common mode still moving at the first sample.** With a refresh capacitor Cr equal to the hold capacitor Cc, a common-mode error of the CDS output halved once a period. From supplies at 0 V the output common mode was still 19.4 mV off its settled level at the first sample strobe (start-up bench at tt, merged netlists), and after a reset with the supplies already up it started near VDD, so the gain deck read a common-mode step of -103 mV across the spin edge where the settled stage gives about -22 mV. A matched gain-5 stage rejects that, but the model could be compared with those readings only by borrowing the transistor run's common mode, and the nine warm-up periods that would settle it put the start-up count past 10. Cr is now four units per side, so the error falls to a fifth each period (0.17 mV at the first strobe, schematic stage at tt). We chose this over a precharge of Cc while reset holds the sequencer, which needs a reset output of the sequencer, a level shifter in the clock generator, precharge switches and ports in the CDS stage and a new port of alfos_top. The cost is one more array row of eight MIM units (5.6 % of the stage's area) and 0.6 pF more load on each CDS output during p2 (Recorded sweeps, common mode at start-up).

## Drawn CDS stage (layout/alfos_cds.tcl)

Figures in this section come from `signoff run` or `signoff extract` on scratch configurations of kind analog that list one part of the stage (OTA, capacitor array, switch row) or the whole stage, and from `signoff run signoff/alfos_cds.toml`.

- **Devices off their rows.** The first extraction of the OTA failed LVS with four extra NMOS and seven extra nets, and Magic found 120 metal1 spacing errors along the IB strip. The kit's MOS generator centres a device on its whole outline, gate contacts included, so a device contacted on one side only has its diffusion 0.18 um (PMOS) or 0.155 um (NMOS) off the instance origin, and the straps drawn to the nominal row line missed their columns. The placement procedure now shifts such a device back by that amount.
- **Via on a gate contact strip.** The via1 row on the gate contacts of the PMOS cascodes was taller than the contact metal, which broke metal1 enclosure of via1 (via.5a, 4 errors in KLayout and 8 in Magic). The contact strip now extends below the via.
- **OTA outputs beside bias lines.** The first clean OTA extraction gave 2.5 fF from OUTP to IB, 1.7 fF from OUTN to CMREF and 4.0 fF from INP to the foldp bus, where those lines ran about 1 um apart. A VSS line now runs between each output and the bias lines, and a tail line separates the foldp bus from the gate tracks (0.67, 0.70 and 1.39 fF).
- **MIM plates extracted as wiring.** Magic reports about 9.4 fF between the top and bottom plate of every cap_mim_m3_1 unit as wiring, on top of the device itself. Every unit carries the same amount, so Cs/Cf does not move, but vgn to OUTP reads 19.7 fF in the extracted stage. The coupling that counts against the gain budget is the excess over two units' share of vgn to INP, about 1.0 fF for the whole stage.
- **Virtual ground to output in the switch row.** The first switch row gave 0.83 fF from vgn to OUTP, because the autozero pair's leads ran side by side up to a strap and the generator's full-length metal1 on the 4 um PMOS added 0.37 fF. The vgn strap now lands on the PMOS source and the PMOS has metal1 on the middle quarter of its diffusions only (0.46 fF).
- **Erase took a via with it.** Opening the VSS shield round a vgn via stack with `erase metal3` also removed the stack's via2, because Magic erases a contact together with its residue layer. The NMOS source fell off vgn in LVS. The shield is now drawn round the opening.
- **Mirrored half on the wrong side.** A sign error put each half of the switch row at the other half's position, and LVS reported vgn, vgp, OUTP and OUTN shorted. The P-side devices are placed at negative x and mirrored.
- **Ring row on the input line.** With the eight Cr units in a new bottom row of the array, the bottom ring row turned its plate rather than its tab towards the band below the array, 0.6 um above the INP line on metal3, where capm needs 1.34 um and the bottom plate 1.2 um (22 capm.11 errors in Magic, 5 capm.2b_a in KLayout). The ring row was raised by 0.625 um.
- **Via3 too long at the virtual grounds.** The top cell first put a via3 on every top-plate net where it meets the switch row. The switch row already brings vgn and vgp up to its edge on metal4 with its own via3, and the two overlapping cuts failed via3.1_b (maximum via3 length) in KLayout. The top cell now places a via3 only on cmc, crcp and crcn.

## Gain-5 stage (alfos_gain5, alfos_ota_miller)

- **Mirror ratios.** The kit bins its models by total width, so an nf = 32 mirror of an nf = 4 diode gave 7.0:1 instead of 8:1. Ratio-critical mirrors are repeated unit instances.
- **PMOS impact ionisation.** Output sources at L = 2 um showed 8.8 uA of impact-ionisation current at fast_hot, and the DC gain fell to 75.7 dB. The output sources use L = 1 um and the other PMOS L = 3 or 4 um.
- **DC gain.** The first version gave 81.0 dB at fast_hot. Loads, restart sources and sense devices at L = 4 um brought it to 86.5 dB.
- **Start-up latch.** With the inputs floating to a rail (VDD18 lost, every phase low), the input pair turned off, both outputs went to VDD, and pb then tied the inputs to those outputs. The stage stayed dead. Two 2.6 uA restart sources now feed the first-stage outputs and cannot be switched off by the CMFB. The block runs recovered from every rail combination at all three corners. A copy without the sources stays latched.
- **Sense pairs at large swing.** Plain difference pairs gave a gain of -4.78 at +/-1.7 V per side at slow_cold. Split tails with 150 kOhm of degeneration fixed the gain, and unit mirrors with a resized restart source brought the static common-mode error back to 38 mV or less.
- **Autozero common-mode loop gain.** The pair feeds the common mode back positively in autozero, which left 17 dB of loop gain with L = 1 um tail units. L = 3 um units raised it to 23 to 24.5 dB. This is still thin and stays open.
- **Phase margin.** The autozero differential margin was 62 deg at sf, 4.5 V and 125 C with the nulling resistor at l = 4 um. At l = 7 um it is 78.7 deg.
- **Loop bench artefact.** A 1 GH and 1 F break gave a false 61 deg at fast_hot. The block loop runs use 1 MH and 1 mF from 1 kHz.
- **Start-up bench.** `.ic` without `uic` was ignored while pb was high from t = 0, so the first start-up runs began settled. Those runs use `uic` with initial conditions on the inputs and plates.

## Drawn gain-5 stage (layout/alfos_gain5.tcl)

Figures in this section come from Magic's full rules run on a flattened copy of one part of the stage, from `signoff run` or `signoff extract` on scratch configurations of kind analog that list the OTA alone or the whole stage, and from `signoff run signoff/alfos_gain5.toml`.

- **Dummy fingers counted as devices.** The first OTA extraction failed LVS with one PMOS too many, its gate on VDD. The input pair's end fingers had their gates on VDD and both diffusions on the tail, and the sign-off drops only a dummy whose gate, source and drain are one net. The dummy gates now sit on the tail.
- **Track ends short of a riser.** Magic found 64 metal2 spacing errors (met2.2) where the tracks from the degeneration resistors stopped 0.08 um short of their riser's via, and 6 metal3 minimum-area errors (met3.6) at the via stacks of the nulling resistors. The tracks now run past the riser and the stacks carry a metal3 pad.
- **Drops under the array.** The metal2 drops from the bottom-plate lines ended in vias 0.08 um from the VSS line (40 met3.2 and 12 met3.6 errors). The lines moved up by 1 um and each drop via has its own pad.
- **Supply link across a load row.** The first VSS link left the load ladder's ring at 15 um, across the second load row's cmref track (13 met2.2 errors). It now leaves from that row's VSS track.
- **Virtual grounds not alike.** With the P side's rows at the top and bottom of the array and the N side's in the middle, groundn had 43.0 fF to VSS and groundp 26.4 fF. The gain bench at tt then read 98.48 V/V at +50 mT against 99.49 with the schematic stage, with the output still rising by half its error each period (600.0, 604.8 and 607.5 mV in periods 4 to 6). A common-mode move of the CDS output, which its CMFB halves each period, reaches the gain-5 output differentially as (Cp_P - Cp_N)/Cf2 times the share of it on the virtual grounds, about 4% here. Each side now holds two adjacent rows around its own top-plate channel, the N side the mirror image of the P side, both edge trunks reach the same height, and a second tail track sits above groundn in the input pair.
- **Miller slip that opened the loop.** The first top-plate connection of each Miller capacitor ran 20 um below its top edge, so the planted 12.2 um capacitor would have left both plates open rather than small. The capacitors now keep their outer and top edges for any size, and each nulling resistor reaches its top plate 2.8 um below the top edge.
- **Chain runs twice as long.** Once both stages were drawn, a clean-clone CI run of bb63528 took 5,219 s on 8 cores, against 921 s before. Magic extracts each finger as a device, and the gain-5 stage's 278 devices doubled every chain run again (offset 56 to about 150 s a run at tt). `make layout` now extracts each stage flat with Magic and merges the parallel fingers of each device into one multi-finger device (scripts/extract.tcl, scripts/stage_netlist.py), which halves every run and moves no figure beyond the benches' scatter (Recorded sweeps, run time with both stages drawn). Magic names an unlabelled net by its position, so the CDS stage's vgn, vgp, cmc and cmref, which the benches and the model read, are now labelled in its top cell.
- **Loop benches without an operating point.** In the same CI run the frozen-phase loop benches found no operating point at tt. ngspice started each try from the state of the one before, so which try converged hung on the order, and a try that ended in a failed transient operating point voided the run. The decks' checks also let a run with no operating point go on, because ngspice takes a condition it can't read as false. Each try now resets the circuit, and every check fails in its else branch (Recorded sweeps, operating point of the loop benches).
- **Cs2 slip with a floating plate.** The first layout form of the Cs2 fault left one unit's trunk out, so its bottom plate floated, and the model's open-loop deck of the gain-5 stage stopped on a singular matrix at that node instead of failing its row. The slip now draws that trunk to the VSS line in place of the INP line, which keeps the plate on a net. The chain configuration simulates the project's netlists, which signoff refuses when they do not match the schematic, so both gain-5 slips are also planted in the stage's own configuration (Recorded sweeps, layout slips of the gain-5 stage).
- **Slips that reached no chain bench.** Because of that rule neither slip reached a chain bench, and both stood open in signoff/pending as faults of the tool. The rule is documented, so they were faults of ours. Each patch now also removes the stage's `extracted` line from the chain configuration, and signoff then simulates its own extraction of the slipped stage finger by finger. Every fault planted in a drawn block follows this rule, and the benches that such a fault aims at must run on both netlists (Recorded sweeps, layout slips of the gain-5 stage).

The stage is 25,665 um2, with 278 extracted devices (222 MOS fingers, 44 MIM units including 24 dummies, 12 resistor bars) and 2,499 fF of extracted wiring. As in the CDS stage, about 9.4 fF per MIM unit between its own plates is reported as wiring, so every unit carries the same share and the ratios keep. The extraction gives 0.64 fF from groundn to OUTP and 0.74 fF from groundp to OUTN, against 200 fF of Cf2. groundn and groundp have 27.6 and 27.5 fF to VSS, 12.6 fF each to the tail and 11.0 and 9.8 fF to VDD.

## Bias, spin matrix and clock generator

- **Plate mirror 2.8% low.** A single-finger reference against a 20-finger output gave 194.4 uA, because current per finger depends on the finger count in this kit's models. Every mirror device is now built from two-finger units (199.93 uA).
- **Cascode compliance.** A stacked-diode cascode bias left IBIAS at 1.79 V, too close to a 1.9 V plate top at 4.5 V and -40 C by extrapolation. A self-biased cascode with a 60 kOhm poly resistor raised the 0.1% compliance point to 3.48 V at slow_cold.
- **Current with VDD18 absent.** With both shifter inputs at 0 the latches sat at mid-rail and the buffers drew 64 uA at fast_hot. An NMOS on each latch, gated by a supply detector, parks it while VDD18 is missing (27.6 nA).
- **Supply detector current.** The detector drew 2.2 uA at fast_hot. The weak pull-up's gates moved from VSS to VDD18 (0.93 uA).
- **Non-overlap gap.** The gap was only 9.2 to 10.0 ns at the three corners. The delay inverters went from L = 8 um to 12 um (16.4 to 17.5 ns). The gap spreads about 2x between fs at -40 C and sf at 125 C, and sf, 125 C, 4.5 V gives 23.9 ns, above the 20 ns aimed at. Widening either delay device did not change the ratio. At fs, -40 C, 5.5 V and VDD18 = 1.62 V, the level shifters' worst case, the gap is 11.7 ns and the shifters still switch with VDD18 lowered to 1.2 V (block runs of alfos_clkgen with the spin matrix and 0.2 pF per output as load).
- **Bench time step.** An ideal 1 ns edge driving a buffer on a 0 V rail stopped the VDD18-absent bench. That bench has 1 kOhm in series with each stimulus.
- **Bias switches on the phase complements.** The bias pair of each orientation ran on the other phase's complement, so it closed on the very edge that opened the last orientation's sense switches. The clkgen_gap bench read a sense-to-bias gap of -1.10 ns at tt on a copy of the cells with those gates (`signoff sim` with a copy of the configuration). Each pair now has its own phase pair (bias1, bias1b and bias2, bias2b), which closes on the delay tap that also releases the other phase, through p1_nor or p2_nor, so the gap is 14.4 ns at tt.
- **Old bias pair open before the new one closed.** The first drivers opened the old pair on the new phase's rise, and the bench read -0.17 ns from the new pair closed (gates past 90% or 10% of VDD) to the old pair opening at tt. A late copy of the phase through a weak pull-up gave 1.7 ns, but the old pair then still held its contacts when the new sense switches closed, which pulled senn to 0.05 V at the start of the amplifying phase. With p1 late the offset read -17.8 / -16.4 uV at a 10 ns step and -15.2 / -8.6 uV at 0.5 ns (offset_skew copies at tt, schematic CDS stage). The pairs now hand over. A pair opens only once the other pair's last gate (bias2b or bias1b) has switched, and a phase rises only once the other pair is open, so the sequence at every spin edge is sense open, new pair closed, old pair open, new sense closing. Long-channel pull-ups in the bias NOR gates and pull-downs in the phase NAND gates set the margins, and the p1-p2 gap grows by about 2.5 ns.
- **Gap bench time step.** At a 2 ns step the clkgen_gap bench read the bias overlap of the first drivers as 0.1 ns, against 1.7 ns at 0.5 ns and 1.95 ns at 0.1 ns, because the edges fell between time points. The bench runs at 0.5 ns, which read the sense-to-bias gap 0.2 to 0.3 ns short of the 0.1 ns run.

## Behavioural model (alfos/model.py, alfos/model_bench.py)

Figures in this section come from `signoff sim` runs of the model bench at tt on a scratch configuration with the same cells and the bench as committed, made while it was built.

- **Open-loop sweep in the rails.** The first DC decks swept the OTA input from -200 to +200 uV. With an open-loop gain of about 28,000 (CDS) and 34,000 (gain-5) both OTAs were in their rails beyond about 20 uV, the CDS sweep took 133 s, and the gain-5 outputs jumped between operating points (both high at +100 uV), because inputs tied to the output common mode close the positive common-mode path of autozero. The fitted transfer of the gain-5 OTA came out with the wrong sign. A bench loop now drives the inputs about VCM1 or VCM2 so that the differential output follows a swept target, which keeps the OTA in its linear range at any offset (18 s and 3 s).
- **Block transient far from its common mode.** The CMFB hold node of the CDS stage has no DC path, so the operating point of the transient put it near 0 V and the outputs at 3.97 V. The common mode halved its error every period and was still 0.3 to 0.9 V high in the periods that were read, where the OTA has less gain, and the closed-loop gain read 0.107% short of the capacitor ratio. The deck now starts cmc at the level that the DC run settles to (`.ic`), and the outputs start within 3 mV of VCM1.
- **Fitted capacitance on the wrong side.** The gain-5 block's closed-loop gain was 0.098% short of its ratio, where its open-loop gain of 33,800 and feedback factor of 0.166 give 0.018%. Fitting the rest as device capacitance from the virtual grounds to ground needed 5.4 pF and found no root within the bounds. The input pair's gate-drain overlap ends on drains that follow the output through the second stage, so it acts as a little more Cf. Fitted there, it is 0.16 fF for the gain-5 stage and 0.14 fF for the CDS stage.
- **Sampled noise that cancels.** The first noise model read the CDS stage's kT/C on Cs into the output. The charge that the CDS autozero stores is in both readings that the gain-5 stage takes, so it cancels, and what is read twice is the plate and the CDS OTA through the closed-loop bandwidth, at the gain-5 reference and at the sample. A pytest case checks the cancellation.
- **Model gain under the model fault.** With one Cs2 unit left out on the OUTP side, the model gave 88.77 V/V and the transistors 84.47 V/V at +50 mT and 90.38 V/V at -50 mT, 3.99% apart (model bench and probe copies of the gain deck at tt, on a scratch copy of 6d74173 with the slip). The model held the CDS output common mode at one level, but in the chain it falls between the gain-5 reference and the sample, and unequal Cs2 turns that into a differential error (0.225 of the step in the transistor runs). In steady state the CMFB's share on p2 lowers it by 21.6 mV. The gain deck also starts with the CDS outputs at VDD, and that error halves only once a period, so the periods that it reads carry steps of 130 and 77 mV at +50 mT and 36 and 29 mV at -50 mT. A fit of the transistor outputs against the step left 88.73 V/V, within 0.05% of the model. The model now takes the step from its CDS block run, and for the comparison the bench gives it the CDS output common mode that the transistor run had at the same readings. With the slip and the range bank the model then agrees within 0.27% (0.08% in range mode), where the block's step alone leaves 7.8% at +50 mT (Recorded sweeps, section on the model in range mode and under the Cs2 slip). A matched gain-5 stage rejects the unsettled common mode, and the chain benches still read it.
- **Model compared on the transistor run's own common mode.** That input made the agreement under the slip lean on the very run it was judged against: at tt the model's own gain was 89.35 V/V against the transistors' 83.56 V/V. Once the CDS refresh capacitor was four times the hold capacitor (CDS stage section), the gain deck read a settled chain, and the bench stopped passing any transistor figure into the model. Under the slip the model then agreed with the transistors within 0.17 to 0.39 % (0.07 to 0.14 % in range mode) at the three corners (Recorded sweeps, Cs2 slip on the settled chain).
- **Bank gates on ideal sources.** The gain-5 block transient stopped at 10 us with 'timestep too small' on the branch of the source that held prb, once pr and prb were driven straight from voltage sources. They now get the 200 Ohm of the other phase sources, and the deck runs at tt (model bench run of the range-mode work).

## Temperature sensor (alfos_temp, layout/alfos_temp.tcl)

Figures in this section come from `signoff run signoff/alfos_temp.toml` and scratch runs of its bench on the sensor's extraction.

- **Slope above (k/q) ln 8.** With each branch at the full 10 uA of IB, the slope read 3.2 % above (k/q) ln 8 at tt, and 3.1 % at 125 C with IB/2. The kit's PNP model steepens the slope with current (its high-injection knee and its Early voltage of 4.3 V, which alone adds 1.1 to 1.6 %). Each branch now gets IB/4, which leaves 1.1 to 2.3 % at the three corners. The two-point trim takes up what is left.
- **Bench readings lost.** The slope bench lost its first readings at the next op, because every op opens a new plot, and carrying them in variables cut them to six digits. The bench now reads the earlier plots by name.
- **IB gate track across a dummy.** The first draft of the mirror ran the IB gate track out to its port across a dummy's gate pad, which sits on VTP. It was found before any run, and IB now leaves on its drain track.
- **Sensor in the chain.** With the sensor in alfos_top and a fourth sink in the bias block for its IB, the frozen-phase loop benches found no operating point at slow_cold within 12 minutes, and at fast_hot the autozero configuration needed the fourth try (19:10 to 19:24 UTC). A nodeset on VTP and VTN did not help at slow_cold, and the cause is not found yet. The sensor stays out of alfos_top until the loop benches find their operating point with it (signoff/pending).

## Compensation block and digital top (alfos_tcomp, alfos_digital)

- **Latch without a warning.** read_slang infers a latch from an incomplete combinational block without a warning, so the logic script now stops when synthesis leaves any latch in either block.
- **Unknown check on a concatenation.** In Icarus 13, `$isunknown` on the concatenation of y and valid returned true for known values, so the reset test checks each output alone.
