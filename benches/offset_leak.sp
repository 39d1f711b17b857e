ALFOS residual offset with one CDS autozero switch's virtual-ground junction scaled
* As the offset bench. The source junction of XMAZNP on vgn is scaled by junction_scale against
* XMAZNN on vgp, so the two virtual grounds leak unequally. The kit models no junction-leakage
* mismatch, so this stands in for it at the hot corner. junction_scale = 1 is the unmodified chain.

.include harness.sp

.param junction_scale = 2
.csparam vgn_area = {0.5*junction_scale}
.csparam vgn_perimeter = {3*junction_scale}

vfield field 0 pwl(0 0 55u 0 55.1u 50m)
vofs ofs 0 pwl(0 1 40u 1 40.1u -1)
vrange range_pin 0 0

.control
set num_threads=1

* ONE JUNCTION SCALED
* alter applies the kit's scale of 1u, so the area is in um2 and the perimeter in um.
alter @m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[as] = $&vgn_area
alter @m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[ps] = $&vgn_perimeter

save outp outn sample vh xtop.vcm2 range
save @m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[ibs] @m.xtop.xcds.xmaznn.msky130_fd_pr__nfet_g5v0d10v5[ibs]
save @m.xtop.xcds.xmazpp.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xtop.xcds.xmazpn.msky130_fd_pr__pfet_g5v0d10v5[ibs]
tran 2n 70.2u

* JUNCTIONS AND LEAKAGE
let as_vgn_um2 = 1e12*@m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[as]
let ps_vgn_um = 1e6*@m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[ps]
let as_vgp_um2 = 1e12*@m.xtop.xcds.xmaznn.msky130_fd_pr__nfet_g5v0d10v5[as]
let ps_vgp_um = 1e6*@m.xtop.xcds.xmaznn.msky130_fd_pr__nfet_g5v0d10v5[ps]
print as_vgn_um2 ps_vgn_um as_vgp_um2 ps_vgp_um
let nmos_vgn = @m.xtop.xcds.xmaznp.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let nmos_vgp = @m.xtop.xcds.xmaznn.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let pmos_vgn = @m.xtop.xcds.xmazpp.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let pmos_vgp = @m.xtop.xcds.xmazpn.msky130_fd_pr__pfet_g5v0d10v5[ibs]
meas tran nmos_vgn_pa avg nmos_vgn from=30u to=40u
meas tran nmos_vgp_pa avg nmos_vgp from=30u to=40u
meas tran pmos_vgn_pa avg pmos_vgn from=30u to=40u
meas tran pmos_vgp_pa avg pmos_vgp from=30u to=40u
let nmos_vgn_leak_pa = 1e12*nmos_vgn_pa
let nmos_vgp_leak_pa = 1e12*nmos_vgp_pa
let pmos_vgn_leak_pa = 1e12*pmos_vgn_pa
let pmos_vgp_leak_pa = 1e12*pmos_vgp_pa
print nmos_vgn_leak_pa nmos_vgp_leak_pa pmos_vgn_leak_pa pmos_vgp_leak_pa

let vcm2 = v(xtop.vcm2)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt outp outn sample vh vcm2 range
.endc
.end
