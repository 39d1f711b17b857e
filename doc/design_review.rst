Design review
=============

The plan was given, with the specification and the locked limits, to reviewers who had no part in it.
They worked concrete cases through it by reading and hand calculation and reported only faults that they could show.
A second reading of the plan against the specification added cases 12 and 13, also found without simulation.
The plan was fixed for each finding and no limit was eased.
The last column names the run or test that covers the case, and says where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The CDS autozero came from its level shifter alone, so it could close up to 7 ns before p2 fell. The gain-5 output then decays by 6.4% before a reading at the p2 edge.
     - high
     - az_cds spans ticks 1 to 5 and pa is gated by p1 at 5 V (alfos_clkgen), so pa can never overlap p2. Every bench reads the output at the falling edge of sample.
     - chain, gain and offset benches; the clock generator's own runs give the smallest pa-to-p2 gap
   * - 2
     - The gain-5 reference and the converter sample sat on the spin edge, where the next orientation's bias switches make. With p1b leading p1 by 0.3 ns about 1 mV at the plate is frozen on Cs2.
     - high
     - Every sampling instant is a full tick from every plate switching edge. pb falls at the end of tick 6, sample at the end of tick 14, and the plate switches at the ends of ticks 7 and 15 (rtl/alfos_seq.sv).
     - offset and offset_corners rows; the crossing run with p1b leading p1 by 1 ns is not run yet
   * - 3
     - A gain-5 autozero that shorts Cf2 passes the OTA offset to the output at unity, about 66 uV at the plate for the worst of 30 samples.
     - high
     - During pb the output plate of Cf2 goes to VCM2, so Cf2 stores the offset and only Vos2/(A beta) remains (alfos_gain5).
     - offset row with 30 mismatch samples
   * - 4
     - Frozen-phase benches had no DC path on the CMFB hold node, and switch leakage across 1 TOhm puts the OTA output at a rail, so noise and margins would be taken on a dead amplifier.
     - high
     - Each charge-held node gets a DC-only path (a large inductor) to its settled state, and the bench fails when the OTA output common mode is more than 50 mV from its reference.
     - noise, cds_loop and amp_loop benches
   * - 5
     - A refresh capacitor of a quarter of the hold capacitor needs 14 periods to recover a 1.1 V common-mode error after a long reset, past the 10-period start-up row.
     - medium
     - Cr equals Cc in the CDS stage, so the error halves every period, and the sequencer gives no sample strobe for four periods after reset. Cr became four times Cc with case 28.
     - startup row
   * - 6
     - A chain with its common mode at a rail has no differential output, so offset reads 0 and the ripple fit finds nothing, and both rows pass on a dead chain.
     - medium
     - The offset and psrr decks end with a +50 mT segment, and their post scripts fail the run when the gain lies outside 90 to 110 V/V or the output common mode is more than 0.2 V from VCM2.
     - offset and psrr benches (alfos/benches.py)
   * - 7
     - The level shifters' worst case was named as ss, but this kit's fs section slows the 5 V NMOS and speeds the 5 V PMOS, which makes the pull-down ratio about 25% worse.
     - medium
     - The shifters are sized at fs, -40 C, 5.5 V and VDD18 1.62 V, and sf at 4.5 V at both temperature ends joins the crossings.
     - the clock generator's block runs at those cases (doc/design_notes.md); the crossings run of the whole chain is not run yet
   * - 8
     - The step and start-up rows count clock periods, and counted in periods of the 3.2 MHz sequencer clock both rows fail for any design.
     - medium
     - A period is the 200 kHz spin period, one output sample. The settling measurement counts spin periods from the one in which the step starts.
     - pytest cases of the settling measurement with step records sampled at 3.2 MHz and at 200 kHz
   * - 9
     - The 30 mismatch samples of the offset row run at the typical corner only, so offset was never judged where leakage and skew are worst.
     - medium
     - The offset_corners row judges the same figure at slow_cold and fast_hot without mismatch.
     - offset_corners row
   * - 10
     - At 1 to 1.7 CPU-s per simulated microsecond the benches need 25 to 40 minutes on 8 cores.
     - medium
     - Benches need no more than the sequencer's four warm-up periods, both plate-offset signs share one run, and the ripple fit takes one 10 kHz period after 20 us.
     - CI run time, printed by .ci/run
   * - 11
     - The gain-5 noise was divided by 20 instead of the CDS small-signal gain of 10, and its settling time constant was given as under 0.1 us instead of 106 ns.
     - low
     - Both corrected. Neither changes a verdict.
     - noise row
   * - 12
     - With VDD18 lost and VDD present, every phase is low and the gain-5 inputs float. Leakage can take them to a rail, turning the input pair off, and when pb returns it ties the inputs to the railed outputs. A CMFB that can only turn loads off keeps the stage dead.
     - high
     - Two restart current sources feed the gain-5 first-stage outputs and cannot be turned off by the CMFB, so the output stage and the common-mode loop always come back (alfos_ota_miller).
     - block start-up runs of alfos_gain5 from every rail combination (doc/design_notes.md); the startup bench, which ramps both supplies from 0 V and then drops VDD18 for 10 us
   * - 13
     - The chain is fully differential and only the typical-corner offset run has mismatch, so psrr and rail18 on matched halves print almost any figure, and leakage differences on the CDS virtual grounds at 125 C are never judged.
     - medium
     - The project's own rows psrr_mismatch and rail18_mismatch run the same decks with fixed-seed device and capacitor mismatch, and `make offset-corners` runs the 30 offset mismatch samples at both extreme corners. The kit models no leakage mismatch, so a leakage difference on the virtual grounds is still not simulated.
     - psrr_mismatch and rail18_mismatch rows; make offset-corners, recorded in doc/sweeps.md

Drawing the CDS stage and the model
-----------------------------------

The plans for the drawn CDS stage and for the behavioural model were given, with the specification, the plan above, the sign-off manual and the landed project, to one reviewer who had no part in them.
It worked by reading and ran no simulation, except that the time-step figure of case 18 comes from a measured run of the gain bench.
Cases 20 and 21 come from a review of the landed chain, which ran CI in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - Once alfos_cds has its layout key every bench simulates the extracted stage, so a circuit fault patched into cells/alfos_cds.sp or alfos_ota_fc.sp reaches no simulation and is never caught.
     - high
     - Circuit faults are planted in blocks that stay schematic (miller_cap_small in alfos_ota_miller). A slip in the CDS stage is a layout fault that patches layout/alfos_cds.tcl and redraws it (cmc_via_missing).
     - the faults check of signoff/alfos.toml (miller_cap_small, caught by amp_dm_pm) and of signoff/alfos_cds.toml (cmc_via_missing, caught by LVS)
   * - 15
     - A slip in a block that the model reads moves model and transistors together, so model_gain does not move, and a model that returns exactly 100 lies within 0.25% of every corner's transistor gain.
     - high
     - The model bench prints its own gain under the project row model_gain_vv (97.5 to 102.5 V/V), and the gain deficit 100 - G of model and transistors side by side, judged as their ratio by the project row model_deficit (0.7 to 1.3). The model fault gain5_cs2_short takes one Cs2 unit off the OUTP side of alfos_gain5.
     - model_gain_vv and model_deficit rows at every corner; the faults check of signoff/alfos.toml (gain5_cs2_short, caught by model_gain_vv)
   * - 16
     - A layout fault that moves one Cs unit to the other side keeps the differential gain at 10 and is missed unless the copy redraws the GDS.
     - medium
     - A layout fault's entry redraws the stage (build = "make layout", which always runs Magic), and LVS in the analog configuration compares device sizes within 1%.
     - cmc_via_missing in signoff/alfos_cds.toml, caught by LVS after the redraw
   * - 17
     - After extraction $SIGNOFF_NETLIST holds one flat alfos_cds and no alfos_ota_fc, so a model deck of the CDS OTA alone stops on an unknown subcircuit.
     - medium
     - The model takes the CDS parameters from decks around the whole extracted stage (benches/model): a DC sweep of the OTA in the held amplifying phase, a transient in the running phases for the closed-loop gain, the injection step and the settling, and a .noise run. Only the gain-5 OTA is run alone, because it stays schematic.
     - model bench at every corner; cds_gain row of signoff/alfos_cds.toml
   * - 18
     - Magic extracts every finger as a device, so the chain grows and CI would pass 30 minutes, and a coarser time step had been measured on the gain bench only.
     - medium
     - The offset and gain benches were timed on the extracted stage at 0.5 to 20 ns and against reltol = 1e-4, with the offset check in microvolts. Every chain transient now caps its step at 10 ns.
     - convergence check in doc/sweeps.md; CI time of each configuration, printed by .ci/run
   * - 19
     - The leakage check doubled the drain junction of the autozero switch, but the virtual ground is on its source, so the run would show no leakage effect.
     - low
     - The leakage bench doubles as and ps of XMAZNP, the virtual-ground side, and prints both switches' junction values and leakage.
     - fast_hot leakage run in doc/sweeps.md
   * - 20
     - A clean clone ran CI in 1444 s on 8 cores, twice the figure in the README, and 44% of its CPU time went to the 30 offset samples.
     - medium
     - The transient benches cap their step at 10 ns (case 18), which roughly halves every chain run, and .ci/run prints the time of each configuration.
     - CI time in README.md, from the clean-clone run
   * - 21
     - The chain harness run at tt with a 0.5 ns step stopped at the first spin edge with 'timestep too small' on the VDD18 source branch.
     - medium
     - The clock and reset inputs of the harness carry 1 pF of pin and wire, so their edges no longer fall on one time grid with the bridge delays.
     - chain and offset runs at 0.5 ns in the convergence check

Range mode, temperature compensation and more drawn blocks
----------------------------------------------------------

The plans for the +/-200 mT range, the temperature sensor and compensation, and the next drawn blocks were given, with the specification, the whole plan and the landed project, to one reviewer who had no part in them.
It worked by reading and hand calculation and ran no simulation.
The compensation figures of case 22 were recomputed from the trim equations, and cases 23 and 24 were checked against the model bench's decks, the planted faults and the noise post script.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - A fixed G2 in the compensation cannot follow the plate's sensitivity coefficient, which differs from part to part (0 to 1e-3 /K). Trimmed at 27 C and 125 C, G2 = 0 leaves -1.01% at -40 C for alpha = 1e-3 /K and G2 = 1e-6 leaves +1.11% for alpha = 0.
     - high
     - The trim ties G2 to G1^2 / G0, the inverse of a sensitivity linear in temperature, plus a design constant for the chain's own curvature.
     - tcomp_error at every corner, -0.031 to -0.008 % with alpha = 1e-3 /K (CI run of 8c75957); the model's records for alpha = 0, 0.5e-3 and 1e-3 /K, within 0.03 % at -40, 0, 85 and 125 C (make model-temperature, doc/sweeps.md); pytest cases that a plate linear in temperature is compensated within 0.05 % for each alpha
   * - 23
     - Drawing the gain-5 stage breaks the model bench and both circuit faults. The gain-5 model decks instantiate alfos_ota_miller, which the flat extraction no longer holds, and gain5_cs2_short and miller_cap_small patch schematics that no longer reach a simulation.
     - high
     - The gain-5 model decks are built around the whole stage and probe only nets labelled in its top cell. Both faults are slips in layout/alfos_gain5.tcl, whose entries redraw the stage (build = "make layout").
     - model rows at every corner; the faults checks of signoff/alfos_gain5.toml and, since case 26, of signoff/alfos.toml, both on signoff's own extraction of the slipped stage
   * - 24
     - Drawing the spin matrix would fail the noise row at every corner, because the noise post restores the 4kT Ron of two sense switches found by their schematic names, and an extraction renumbers devices.
     - high, once the spin matrix is drawn
     - The noise post finds every finger of the two sense switches by its terminals (gate p2, C1 or C3 to the CDS inputs) in the deck's flattened netlist, and fails when either switch has none.
     - pytest cases on an extracted-style netlist (fingers of either direction, numbered names) and on a missing switch; the post gave the same noise_nv at all three corners as in the CI run of 07dc6ac when run again on that run's records (16.198, 14.432 and 18.469 nV/rtHz); the spin matrix is not drawn yet (signoff/pending)
   * - 25
     - Drawing the CDS stage took a chain run at tt from 54 to 101 s. The gain-5 stage adds more fingers, and the range, mode-change, over-range and trim benches come on top, so CI could pass 30 minutes on 8 cores.
     - medium
     - Every existing bench was timed at tt with the extracted gain-5 stage before the range benches landed. The range gain and error, both mode changes, the over-range case and start-up with RANGE high share one deck. The spin matrix, bias block and clock generator are drawn once the measured time leaves room. The first CI run with both stages drawn took 5,219 s, so the chain benches now simulate each stage with the fingers of each device merged, which halves every run. On the machine of a later landing a clean-clone CI run of 17530aa still took 2,940 s, so the chain benches now clock the sequencer from an event source and step at up to 20 ns at a truncation-error tolerance of 3, which took CI from 318 to 177 CPU-minutes with gain and offset within the solver's scatter.
     - bench times and the convergence checks in doc/sweeps.md; CI time of each configuration, printed by .ci/run: 1,643 s on 8 cores in a clean clone of 8c75957

Drawn-block faults, common mode at start-up and the last three blocks
----------------------------------------------------------------------

The landing of the range mode and the drawn gain-5 stage was read and run, and the plans for its repair and for drawing the spin matrix, the bias block and the clock generator were then given, with the specification, the whole plan and the landed project, to one reviewer who had no part in them.
Cases 26 to 28 come from runs on clean clones of that landing.
Cases 29 to 32 come from reading and hand calculation, and the delay chain of case 31 and the counter width of case 29 were checked against the clock generator's netlist and the sequencer's RTL.
The runs named in the last column are recorded in doc/sweeps.md.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The chain configuration listed both gain-5 layout slips as faults of the sign-off tool. Its rule that a netlist named by ``extracted`` must match the schematic is documented, and it simulates its own extraction of a slipped layout. On that extraction the Miller slip gave amp_dm_pm = -0.6 deg at fast_hot against 69.4 deg clean.
     - high
     - Each patch of a drawn-block fault also removes that block's ``extracted`` line, so the chain benches simulate signoff's own extraction of the slipped block.
     - faults check of signoff/alfos.toml at every corner: amp_dm_pm -0.57 deg at fast_hot under the Miller slip and model_gain_vv 89.2 to 89.4 V/V under the Cs2 slip (run of 22:59 to 23:20 UTC, before case 28's change); the CI run of 17530aa caught all four faults of the configuration
   * - 27
     - The model bench gave the model the CDS output common mode of the transistor gain run that it was compared with. Under the Cs2 slip the model's own gain was 89.35 V/V against the transistors' 83.56 V/V, and the two agreed (0.12 %) only through that input.
     - high
     - The model takes no figure of the transistor run. The chain's common mode settles before the first sample (case 28).
     - model rows at every corner; the Cs2 slip by hand on signoff's extraction in both ranges
   * - 28
     - The CDS output common mode started near VDD and halved once a period, so the gain deck read a step of -103 mV across the spin edge against -21.6 mV settled, and the first samples after the warm-up carried a few microvolts at the plate.
     - medium
     - Cr is four units per side, four times Cc, so the error falls to a fifth each period. The array gained a row of eight units.
     - startup_cm row at every corner (0.26 to 0.30 mV against 10 mV in the CI run of 17530aa)
   * - 29
     - More warm-up periods alone need nine to reach 10 mV, which puts the start-up count at 11 against the locked 10, and the three-bit warm-up counter truncates 9 to 1.
     - high
     - Not taken. The chain keeps four warm-up periods.
     - startup and range_startup rows; logic bench
   * - 30
     - A refresh capacitor of three times Cc leaves 11.7 mV at tt and 12.9 mV at fast_hot after four shares, over 10 mV.
     - medium
     - Four times Cc, about 5 mV after four shares and 1 mV after the five that precede the first strobe.
     - startup_cm row
   * - 31
     - The planned clock-generator slip, the gap delay tapped one stage early, inverts p1_fb, so p2 becomes a runt or never rises, and the gap bench stops, which is a crash and not a catch.
     - medium
     - The slip bypasses both long delay stages, which keeps the polarity, and is run by hand on signoff's extraction before it lands.
     - not built yet, since the clock generator is not drawn (signoff/pending)
   * - 32
     - The CI budget counted benches on merged netlists only. Faults on drawn blocks run on signoff's own extraction after every other check, and the model bench took 177 s a corner there, so the gain-5 faults and the clock slip could add 210 to 530 s.
     - medium
     - ``signoff run --only faults`` is timed with every new patch and its time is counted with the benches.
     - fault times in doc/sweeps.md; CI time of each configuration, printed by .ci/run
   * - 33
     - The datasheet gave the sensor's outputs as 0.51 to 0.84 V, but VTN falls below 0.51 V at 125 C.
     - medium
     - The low end is withdrawn.
     - no check, since the sensor's bench prints only VTP - VTN
