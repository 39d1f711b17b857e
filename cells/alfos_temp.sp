.subckt alfos_temp VDD VSS IB VTP VTN

* MIRROR
* One row of 4 um fingers around a common centroid. Each branch gets IB/4 because the kit's
* PNP steepens the slope with current: at IB/2 it is 3 % above (k/q) ln 8 at 125 C, against
* 2 % here. The model's VAR of 4.3 V alone gives 1.1 to 1.6 % at any current.
xp_ref   IB  IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=32 nf=8 ad=16 as=16 pd=72 ps=72 $ four 8/2 units
xp_unit  VTP IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18    $ L 2u: matching, row as wide as the array
xp_group VTN IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18

* PNP ARRAY
* The converter reads the emitters directly (gain 1). Each base is tied to the substrate
* collector, so every unit is a diode to VSS. The group surrounds the unit in the 3 x 3
* array, and a ring of sixteen dummies surrounds both.
xq_unit   VSS VSS VTP sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight times the group's current density
xq_group1 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group2 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group3 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group4 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group5 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group6 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group7 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_group8 VSS VSS VTN sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends alfos_temp
