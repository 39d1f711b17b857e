.subckt alfos_clkgen VDD VDD18 VSS SPIN AZC AZA RANGE p1 p1b p2 p2b pa pab pb pbb pr prb bias1 bias1b bias2 bias2b

* SUPPLY DETECTOR
* absent is pulled high while VDD18 is missing and holds every phase low
xp_absent_a absent_mid VDD18 VDD        VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gate on VDD18: the stack idles near 1 uA once VDD18 is up
xp_absent_b absent     VDD18 absent_mid VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn_absent   absent     VDD18 VSS      VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1 ad=0.5 as=0.5 pd=3 ps=3

* SPIN LEVEL SHIFTER
xn_spin_inv spin_in_b SPIN VSS   VSS   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_spin_inv spin_in_b SPIN VDD18 VDD18 sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_spin_set spin_lsb SPIN       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9 $ fs, -40 C, 5.5 V, 1.62 V sets the ratio
xn_spin_rst spin_ls  spin_in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xp_spin_set spin_lsb spin_ls   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_spin_rst spin_ls  spin_lsb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn_spin_hold spin_ls absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ parks the latch while VDD18 is missing
xn_spin_buf spin5 spin_lsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_spin_buf spin5 spin_lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36
xn_spin_bufb spin5_b spin_ls VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_spin_bufb spin5_b spin_ls VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36

* AZC LEVEL SHIFTER
xn_azc_inv azc_in_b AZC VSS   VSS   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_azc_inv azc_in_b AZC VDD18 VDD18 sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_azc_set azc_lsb AZC       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_azc_rst azc_ls  azc_in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xp_azc_set azc_lsb azc_ls   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_azc_rst azc_ls  azc_lsb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn_azc_hold azc_ls absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_azc_buf azc5 azc_lsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_azc_buf azc5 azc_lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36

* AZA LEVEL SHIFTER
xn_aza_inv aza_in_b AZA VSS   VSS   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_aza_inv aza_in_b AZA VDD18 VDD18 sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_aza_set aza_lsb AZA       VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_aza_rst aza_ls  aza_in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xp_aza_set aza_lsb aza_ls   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_aza_rst aza_ls  aza_lsb  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn_aza_hold aza_ls absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_aza_buf aza5 aza_lsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_aza_buf aza5 aza_lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36

* RANGE LEVEL SHIFTER
xn_range_inv range_in_b RANGE VSS   VSS   sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_range_inv range_in_b RANGE VDD18 VDD18 sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_range_set range_lsb RANGE      VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_range_rst range_ls  range_in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xp_range_set range_lsb range_ls  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_range_rst range_ls  range_lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xn_range_hold range_ls absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_range_buf range5 range_lsb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_range_buf range5 range_lsb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36

* NON-OVERLAP LATCH
* each NOR waits for the other phase's delayed complement
xp_nor1_a nor1_s1 spin5 VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_nor1_b nor1_s2 p2_fb nor1_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_nor1_c p1_nor absent nor1_s2 VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_nor1_a p1_nor spin5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_nor1_b p1_nor p2_fb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_nor1_c p1_nor absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_nor2_a nor2_s1 spin5_b VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_nor2_b nor2_s2 p1_fb nor2_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_nor2_c p2_nor absent nor2_s2 VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_nor2_a p2_nor spin5_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_nor2_b p2_nor p1_fb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_nor2_c p2_nor absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68

* GAP DELAY
* taken from the complements, so both halves of every sense gate are open before the other phase starts
xn_dly1a p1_dly1 p1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=12 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ L 12u: gap of 11 to 24 ns over corners
xp_dly1a p1_dly1 p1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_dly1b p1_dly2 p1_dly1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=12 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_dly1b p1_dly2 p1_dly1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_dly1c p1_fb p1_dly2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_dly1c p1_fb p1_dly2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36
xn_dly2a p2_dly1 p2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=12 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_dly2a p2_dly1 p2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_dly2b p2_dly2 p2_dly1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=12 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp_dly2b p2_dly2 p2_dly1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=12 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xn_dly2c p2_fb p2_dly2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68
xp_dly2c p2_fb p2_dly2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.68 ad=0.84 as=0.84 pd=4.36 ps=4.36

* SPIN DRIVERS
* a phase rises only once the other orientation's bias pair is open
xn_p1pre_a p1_pre p1_nor p1_pre_mid VSS sky130_fd_pr__nfet_g5v0d10v5 l=1.5 w=2 ad=1 as=1 pd=5 ps=5
xn_p1pre_b p1_pre_mid bias2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p1pre_a p1_pre p1_nor VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p1pre_b p1_pre bias2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_p1drv p1 p1_pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5 $ about 2 ns into 0.2 pF plus the spin gates
xp_p1drv p1 p1_pre VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_p1bdrv p1b p1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p1bdrv p1b p1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_p2pre_a p2_pre p2_nor p2_pre_mid VSS sky130_fd_pr__nfet_g5v0d10v5 l=1.5 w=2 ad=1 as=1 pd=5 ps=5
xn_p2pre_b p2_pre_mid bias1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p2pre_a p2_pre p2_nor VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p2pre_b p2_pre bias1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_p2drv p2 p2_pre VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p2drv p2 p2_pre VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_p2bdrv p2b p2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_p2bdrv p2b p2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9

* PLATE BIAS DRIVERS
* A bias pair closes on the other phase's delay tap (through p1_nor or p2_nor), so the last sense
* switches are open first, and opens only once the other pair is closed. The pair that is on
* holds through the gap, and both are on while VDD18 is absent.
xp_bias1_or_a bias1_s1   absent VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xp_bias1_or_b bias1_s2   bias2b bias1_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xp_bias1_or_c bias1_idle p1_nor bias1_s2 VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_bias1_or_a bias1_idle absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias1_or_b bias1_idle bias2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias1_or_c bias1_idle p1_nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias1drv bias1 bias1_idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5 $ two w=10 NMOS gates and the wire
xp_bias1drv bias1 bias1_idle VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_bias1bdrv bias1b bias1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5 $ last gate of the pair, so it reports the pair's state
xp_bias1bdrv bias1b bias1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xp_bias2_or_a bias2_s1   absent VDD      VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xp_bias2_or_b bias2_s2   bias1b bias2_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xp_bias2_or_c bias2_idle p2_nor bias2_s2 VDD sky130_fd_pr__pfet_g5v0d10v5 l=2 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_bias2_or_a bias2_idle absent VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias2_or_b bias2_idle bias1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias2_or_c bias2_idle p2_nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xn_bias2drv bias2 bias2_idle VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_bias2drv bias2 bias2_idle VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9
xn_bias2bdrv bias2b bias2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_bias2bdrv bias2b bias2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 ad=2 as=2 pd=9 ps=9

* AUTOZERO GATING
* pa and pb are gated by p1 at 5 V, so neither can overlap p2
xp_pa_nand_a pab azc5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_pa_nand_b pab p1  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_pa_nand_a pab azc5 pa_mid VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_pa_nand_b pa_mid p1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_padrv pa pab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xp_padrv pa pab VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_pb_nand_a pbb aza5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_pb_nand_b pbb p1  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_pb_nand_a pbb aza5 pb_mid VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_pb_nand_b pb_mid p1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_pbdrv pb pbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xp_pbdrv pb pbb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5

* RANGE GATING
* pr is held low through the gain-5 autozero, so the bank's output plates are on VCM2
* whenever its charge is set, and range can change only there.
xp_pr_nand_a prb range5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xp_pr_nand_b prb pbb    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5
xn_pr_nand_a prb range5 pr_mid VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_pr_nand_b pr_mid pbb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=1.5 as=1.5 pd=7 ps=7
xn_prdrv pr prb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3
xp_prdrv pr prb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5

* estimated wire loads
cw_absent_mid absent_mid VSS 2f
cw_absent absent VSS 5f
cw_spin_in_b spin_in_b VSS 2f
cw_spin_ls spin_ls VSS 3f
cw_spin_lsb spin_lsb VSS 3f
cw_azc_in_b azc_in_b VSS 2f
cw_azc_ls azc_ls VSS 3f
cw_azc_lsb azc_lsb VSS 3f
cw_aza_in_b aza_in_b VSS 2f
cw_aza_ls aza_ls VSS 3f
cw_aza_lsb aza_lsb VSS 3f
cw_range_in_b range_in_b VSS 2f
cw_range_ls range_ls VSS 3f
cw_range_lsb range_lsb VSS 3f
cw_spin5 spin5 VSS 5f
cw_spin5_b spin5_b VSS 5f
cw_azc5 azc5 VSS 5f
cw_aza5 aza5 VSS 5f
cw_range5 range5 VSS 5f
cw_nor1_s1 nor1_s1 VSS 2f
cw_nor1_s2 nor1_s2 VSS 2f
cw_nor2_s1 nor2_s1 VSS 2f
cw_nor2_s2 nor2_s2 VSS 2f
cw_p1_nor p1_nor VSS 3f
cw_p2_nor p2_nor VSS 3f
cw_p1_pre p1_pre VSS 2f
cw_p2_pre p2_pre VSS 2f
cw_p1_dly1 p1_dly1 VSS 2f
cw_p1_dly2 p1_dly2 VSS 2f
cw_p1_fb p1_fb VSS 5f
cw_p2_dly1 p2_dly1 VSS 2f
cw_p2_dly2 p2_dly2 VSS 2f
cw_p2_fb p2_fb VSS 5f
cw_pa_mid pa_mid VSS 2f
cw_pb_mid pb_mid VSS 2f
cw_pr_mid pr_mid VSS 2f
cw_p1_pre_mid p1_pre_mid VSS 2f
cw_p2_pre_mid p2_pre_mid VSS 2f
cw_bias1_s1 bias1_s1 VSS 2f
cw_bias1_s2 bias1_s2 VSS 2f
cw_bias2_s1 bias2_s1 VSS 2f
cw_bias2_s2 bias2_s2 VSS 2f
cw_bias1_idle bias1_idle VSS 3f
cw_bias2_idle bias2_idle VSS 3f

.ends alfos_clkgen
