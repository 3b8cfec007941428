.subckt output_latch outp outn q vdd vss
xn q outp vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt sg13g2_buf_4 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt column_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap san pre_n vpre vdd vss
xp_bl0 bl0 sel0_n sap vdd sg13_lv_pmos w=0.8u l=0.18u
.ends
.subckt precharge bl blb pre_n vpre vdd
xpre_bl bl pre_n vpre vdd sg13_lv_pmos w=0.6u l=0.18u
.ends
.subckt write_driver sap san d wden vdd vss
xen_san san wden vss vss sg13_lv_nmos w=0.8u l=0.18u
.ends
