.subckt alfos_bias VDD VSS IBIAS IPLATE VCM1 VCM2 IBCDS IBAMP

* PMOS REFERENCE
* self-biased cascode. The drop on xr_pcas lifts the cascode gate above a stacked diode,
* so the plate source stays within 0.1 % up to about 3.5 V at 4.5 V.
xp_ref    pref   pgate  VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18 $ L 2u: mirror matching
xp_refcas pgate  IBIAS  pref   VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xr_pcas   pgate  IBIAS  VSS sky130_fd_pr__res_high_po w=0.69 l=126 $ 60k: about 0.6 V at 10 uA

* PLATE SOURCE
* every mirror device is two-finger units because this kit bins a single finger differently
xp_plate    ptail  pgate  VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=160 nf=40 ad=80 as=80 pd=360 ps=360 $ 20 units
xp_platecas IPLATE IBIAS  ptail  VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=160 nf=40 ad=80 as=80 pd=360 ps=360

* NMOS REFERENCE
xp_nref    ntail  pgate  VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xp_nrefcas ncas   IBIAS  ntail  VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xr_ncas    ncas   ngate  VSS sky130_fd_pr__res_high_po w=0.69 l=126
xn_refcas  ngate  ncas   nref   VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xn_ref     nref   ngate  VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18

* OTA BIAS SINKS
xn_cds     cdstail ngate  VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xn_cdscas  IBCDS   ncas   cdstail VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xn_amp     amptail ngate  VSS     VSS sky130_fd_pr__nfet_g5v0d10v5 l=2 w=8 nf=2 ad=4 as=4 pd=18 ps=18
xn_ampcas  IBAMP   ncas   amptail VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=8 nf=2 ad=4 as=4 pd=18 ps=18

* COMMON-MODE LADDER
* ten equal segments of about 25 kOhm, VCM1 at 4/10 and VCM2 at 5/10
xr_ladder9 VDD     ladder9 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder8 ladder9 ladder8 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder7 ladder8 ladder7 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder6 ladder7 ladder6 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder5 ladder6 VCM2    VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder4 VCM2    VCM1    VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder3 VCM1    ladder3 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder2 ladder3 ladder2 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder1 ladder2 ladder1 VSS sky130_fd_pr__res_high_po w=0.69 l=52
xr_ladder0 ladder1 VSS     VSS sky130_fd_pr__res_high_po w=0.69 l=52

* TAP BYPASS
xc_vcm1 VCM1 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xc_vcm2 VCM2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* estimated wire loads
cw_pref    pref    VSS 3f
cw_pgate   pgate   VSS 8f
cw_ptail   ptail   VSS 5f
cw_ntail   ntail   VSS 3f
cw_ncas    ncas    VSS 8f
cw_ngate   ngate   VSS 8f
cw_nref    nref    VSS 3f
cw_cdstail cdstail VSS 3f
cw_amptail amptail VSS 3f
cw_ladder9 ladder9 VSS 4f
cw_ladder8 ladder8 VSS 4f
cw_ladder7 ladder7 VSS 4f
cw_ladder6 ladder6 VSS 4f
cw_ladder3 ladder3 VSS 4f
cw_ladder2 ladder2 VSS 4f
cw_ladder1 ladder1 VSS 4f

.ends alfos_bias
