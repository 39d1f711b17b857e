ALFOS plate source into the plate over temperature
* Two copies of the bias block and spin matrix, held in orientation II, drive the plate at the
* run's temperature: one with the plate of every row (7.5 kOhm, no temperature coefficient) and
* one whose arms follow the n-well (plate_nwell Ohm per square, tc1 and tc2 about 27 C).

.include ../cells/alfos_bias.sp
.include ../cells/alfos_spin.sp
.include plate.sp
.param plate_nwell = 2160

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vbias1 bias1 0 0
vbias1b bias1b 0 {vdd}
vbias2 bias2 0 {vdd}
vbias2b bias2b 0 0
vfield field 0 0
vofs ofs 0 0

* NOMINAL PLATE
ibias_nom ibias_nom 0 10u
xbias_nom vdd 0 ibias_nom iplate_nom vcm1_nom vcm2_nom ibcds_nom ibamp_nom alfos_bias
vibcds_nom vdd ibcds_nom 1.2
vibamp_nom vdd ibamp_nom 1.2
vplate_nom iplate_nom iplate_nom_in 0
xspin_nom vdd 0 iplate_nom_in c1n c2n c3n c4n senpn sennn p1 p1b p2 p2b bias1 bias1b bias2 bias2b alfos_spin
xplate_nom c1n c2n c3n c4n field ofs vh_nom alfos_plate

* N-WELL PLATE
ibias_well ibias_well 0 10u
xbias_well vdd 0 ibias_well iplate_well vcm1_well vcm2_well ibcds_well ibamp_well alfos_bias
vibcds_well vdd ibcds_well 1.2
vibamp_well vdd ibamp_well 1.2
vplate_well iplate_well iplate_well_in 0
xspin_well vdd 0 iplate_well_in c1w c2w c3w c4w senpw sennw p1 p1b p2 p2b bias1 bias1b bias2 bias2b alfos_spin
xplate_well c1w c2w c3w c4w field ofs vh_well alfos_plate nwell={plate_nwell} tc1=1.483e-3 tc2=7.824e-6

.control
set num_threads=1
op
let plate_nominal_ua = 1e6 * i(vplate_nom)
let plate_well_ua = 1e6 * i(vplate_well)
let plate_error_pct = 100 * (plate_well_ua - plate_nominal_ua) / plate_nominal_ua
let plate_well_kohm = (v(c2w) - v(c4w)) / i(vplate_well) / 1k
let plate_well_v = v(c2w) - v(c4w)
let source_headroom_v = v(vdd) - v(iplate_well)
print plate_nominal_ua plate_well_ua plate_error_pct plate_well_kohm plate_well_v source_headroom_v
.endc
.end
