.subckt bhatrimsense vdd vss vpre clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 sae q3 q2 q1 q0 tm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0

* CONTROL AND DECODE
xcontrol clk ce we tm sae a1 a0 pre_n wlen wden sae_int sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n tm_b tm_n vdd vss control
xdecoder a5 a4 a3 a2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* ARRAY
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 vdd vss array

* BITLINE PRECHARGE
xpre0 bl0 blb0 pre_n vpre vdd precharge
xpre1 bl1 blb1 pre_n vpre vdd precharge
xpre2 bl2 blb2 pre_n vpre vdd precharge
xpre3 bl3 blb3 pre_n vpre vdd precharge
xpre4 bl4 blb4 pre_n vpre vdd precharge
xpre5 bl5 blb5 pre_n vpre vdd precharge
xpre6 bl6 blb6 pre_n vpre vdd precharge
xpre7 bl7 blb7 pre_n vpre vdd precharge
xpre8 bl8 blb8 pre_n vpre vdd precharge
xpre9 bl9 blb9 pre_n vpre vdd precharge
xpre10 bl10 blb10 pre_n vpre vdd precharge
xpre11 bl11 blb11 pre_n vpre vdd precharge
xpre12 bl12 blb12 pre_n vpre vdd precharge
xpre13 bl13 blb13 pre_n vpre vdd precharge
xpre14 bl14 blb14 pre_n vpre vdd precharge
xpre15 bl15 blb15 pre_n vpre vdd precharge

* COLUMN MUX AND WRITE DRIVERS
* Bit b owns columns 4b to 4b+3; A1..A0 picks the column within each bit.
xmux0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap0 san0 pre_n vpre vdd vss column_mux
xmux1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap1 san1 pre_n vpre vdd vss column_mux
xmux2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap2 san2 pre_n vpre vdd vss column_mux
xmux3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n sap3 san3 pre_n vpre vdd vss column_mux
xwrite0 sap0 san0 d0 wden vdd vss write_driver
xwrite1 sap1 san1 d1 wden vdd vss write_driver
xwrite2 sap2 san2 d2 wden vdd vss write_driver
xwrite3 sap3 san3 d3 wden vdd vss write_driver

* SENSE AMPLIFIERS
xcore sap0 san0 sap1 san1 sap2 san2 sap3 san3 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3
+ outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sae_int trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 tm_b tm_n vdd vss sa_core

* OUTPUT LATCHES
xlatch0 outp0 outn0 q0 vdd vss output_latch
xlatch1 outp1 outn1 q1 vdd vss output_latch
xlatch2 outp2 outn2 q2 vdd vss output_latch
xlatch3 outp3 outn3 q3 vdd vss output_latch
.ends bhatrimsense
