.subckt column_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap san pre_n vpre vdd vss

* Junction areas are given explicitly because columns 0 and 1 (and 2 and 3) share one common-node
* diffusion. The shared side gets w*z2/2 and the bitline side w*z1, with the kit lengths z1 = 0.34u and z2 = 0.38u.

* READ PASS DEVICES
xp_bl0 bl0 sel0_n sap vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_bl1 bl1 sel1_n sap vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_bl2 bl2 sel2_n sap vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_bl3 bl3 sel3_n sap vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_blb0 blb0 sel0_n san vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_blb1 blb1 sel1_n san vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_blb2 blb2 sel2_n san vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns
xp_blb3 blb3 sel3_n san vdd sg13_lv_pmos w=0.8u l=0.18u ad=0.272p pd=2.28u as=0.152p ps=1.18u   $ sub-threshold at ss, wide enough to follow the bitline within 2 ns

* WRITE PASS DEVICES
xn_bl0 bl0 sel0 sap vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_bl1 bl1 sel1 sap vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_bl2 bl2 sel2 sap vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_bl3 bl3 sel3 sap vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_blb0 blb0 sel0 san vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_blb1 blb1 sel1 san vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_blb2 blb2 sel2 san vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss
xn_blb3 blb3 sel3 san vss sg13_lv_nmos w=0.3u l=0.26u ad=0.102p pd=1.28u as=0.057p ps=0.68u   $ narrow as it only writes, 0.26u is stronger than minimum L at ss

* COMMON NODE PRECHARGE
* The equaliser sits between the two precharge devices and shares both common-node diffusions.
xpre_sap vpre pre_n sap vdd sg13_lv_pmos w=1u l=0.18u ad=0.34p pd=2.68u as=0.19p ps=1.38u    $ restores the common node from 0 V in about 30 ns at ss
xpre_san vpre pre_n san vdd sg13_lv_pmos w=1u l=0.18u ad=0.34p pd=2.68u as=0.19p ps=1.38u    $ restores the common node from 0 V in about 30 ns at ss
xeq sap pre_n san vdd sg13_lv_pmos w=0.5u l=0.18u ad=0.095p pd=0.88u as=0.095p ps=0.88u      $ input match to 1 mV, conducts only near VPRE

* COMMON NODE WIRE
csap sap vss {5f*wire}   $ 25 um of Metal2 across four columns and down to the amplifier
csan san vss {5f*wire}   $ 25 um of Metal2 across four columns and down to the amplifier

.ends
