bhatrimsense read energy: a read after a read, every supply of the macro
.param tper={vdd < 0.575 ? 180n : (vdd < 0.63 ? 100n : 60n)}
.include design/design.spice
.include cells/sa_core.spice
.include macro/array.spice
.include macro/bhatrimsense.spice
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 noopiter gminsteps=0

* MACRO
xdut vdd 0 vpre clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 sae q3 q2 q1 q0 tm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 bhatrimsense

* SUPPLIES AND ANALOG PINS
* The kit cells that drive the pins and load Q sit on their own supply, vbench,
* so the macro's energy is what VDD and VPRE deliver.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vpre_src vpre_raw 0 {vdd-dvpre}
rvpre vpre_raw vpre 100
vtest_src test_raw 0 {vdd-dvpre}

* STATIC PINS
* Test mode off and every trim code 0; the test pins rest at VPRE.
vtm_src tm_raw 0 0
rtm tm_raw tm 10k
vtrim_src trim_raw 0 0

* OUTPUT LOADS
xload0 qload0 q0 vddb 0 sg13g2_inv_1
xload1 qload1 q1 vddb 0 sg13g2_inv_1
xload2 qload2 q2 vddb 0 sg13g2_inv_1
xload3 qload3 q3 vddb 0 sg13g2_inv_1

* DIGITAL PINS
* Each pin is a PWL source into a kit buffer on the macro supply.
vclk clk_raw 0 pwl(0 0 {0.1*tper} 0 {0.1*tper+1n} {vdd} {0.544444*tper} {vdd} {0.544444*tper+1n} 0 {1.1*tper} 0 {1.1*tper+1n} {vdd} {1.54444*tper} {vdd} {1.54444*tper+1n} 0 {2.1*tper} 0 {2.1*tper+1n} {vdd} {2.54444*tper} {vdd} {2.54444*tper+1n} 0 {3.1*tper} 0 {3.1*tper+1n} {vdd} {3.54444*tper} {vdd} {3.54444*tper+1n} 0)
xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4
vsae sae_raw 0 pwl(0 0 {1.145*tper} 0 {1.145*tper+1n} {vdd} {1.52222*tper} {vdd} {1.52222*tper+1n} 0 {2.145*tper} 0 {2.145*tper+1n} {vdd} {2.52222*tper} {vdd} {2.52222*tper+1n} 0 {3.145*tper} 0 {3.145*tper+1n} {vdd} {3.52222*tper} {vdd} {3.52222*tper+1n} 0)
xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1
vce ce_raw 0 pwl(0 {vdd})
xbuf_ce ce ce_raw vddb 0 sg13g2_buf_1
vwe we_raw 0 pwl(0 {vdd} {0.822222*tper} {vdd} {0.822222*tper+1n} 0)
xbuf_we we we_raw vddb 0 sg13g2_buf_1
va5 a5_raw 0 pwl(0 0)
xbuf_a5 a5 a5_raw vddb 0 sg13g2_buf_1
va4 a4_raw 0 pwl(0 0)
xbuf_a4 a4 a4_raw vddb 0 sg13g2_buf_1
va3 a3_raw 0 pwl(0 0)
xbuf_a3 a3 a3_raw vddb 0 sg13g2_buf_1
va2 a2_raw 0 pwl(0 {vdd})
xbuf_a2 a2 a2_raw vddb 0 sg13g2_buf_1
va1 a1_raw 0 pwl(0 0)
xbuf_a1 a1 a1_raw vddb 0 sg13g2_buf_1
va0 a0_raw 0 pwl(0 {vdd})
xbuf_a0 a0 a0_raw vddb 0 sg13g2_buf_1
vd3 d3_raw 0 pwl(0 {vdd} {0.822222*tper} {vdd} {0.822222*tper+1n} 0)
xbuf_d3 d3 d3_raw vddb 0 sg13g2_buf_1
vd2 d2_raw 0 pwl(0 0)
xbuf_d2 d2 d2_raw vddb 0 sg13g2_buf_1
vd1 d1_raw 0 pwl(0 {vdd} {0.822222*tper} {vdd} {0.822222*tper+1n} 0)
xbuf_d1 d1 d1_raw vddb 0 sg13g2_buf_1
vd0 d0_raw 0 pwl(0 0)
xbuf_d0 d0 d0_raw vddb 0 sg13g2_buf_1
rtp0 test_raw tp0 10k
rtn0 test_raw tn0 10k
rtrim0_4 trim_raw trim0_4 10k
rtrim0_3 trim_raw trim0_3 10k
rtrim0_2 trim_raw trim0_2 10k
rtrim0_1 trim_raw trim0_1 10k
rtrim0_0 trim_raw trim0_0 10k
rtp1 test_raw tp1 10k
rtn1 test_raw tn1 10k
rtrim1_4 trim_raw trim1_4 10k
rtrim1_3 trim_raw trim1_3 10k
rtrim1_2 trim_raw trim1_2 10k
rtrim1_1 trim_raw trim1_1 10k
rtrim1_0 trim_raw trim1_0 10k
rtp2 test_raw tp2 10k
rtn2 test_raw tn2 10k
rtrim2_4 trim_raw trim2_4 10k
rtrim2_3 trim_raw trim2_3 10k
rtrim2_2 trim_raw trim2_2 10k
rtrim2_1 trim_raw trim2_1 10k
rtrim2_0 trim_raw trim2_0 10k
rtp3 test_raw tp3 10k
rtn3 test_raw tn3 10k
rtrim3_4 trim_raw trim3_4 10k
rtrim3_3 trim_raw trim3_3 10k
rtrim3_2 trim_raw trim3_2 10k
rtrim3_1 trim_raw trim3_1 10k
rtrim3_0 trim_raw trim3_0 10k

* POWER-UP STATE
* The operating point would otherwise leave every cell and output latch at
* its metastable point (see the note on 'Timestep too small').
.ic v(xdut.xarray.xcell_0_0.q)=0 v(xdut.xarray.xcell_0_0.qb)={vdd} v(xdut.xarray.xcell_0_1.q)=0 v(xdut.xarray.xcell_0_1.qb)={vdd} v(xdut.xarray.xcell_0_2.q)=0 v(xdut.xarray.xcell_0_2.qb)={vdd} v(xdut.xarray.xcell_0_3.q)=0 v(xdut.xarray.xcell_0_3.qb)={vdd} v(xdut.xarray.xcell_0_4.q)=0 v(xdut.xarray.xcell_0_4.qb)={vdd} v(xdut.xarray.xcell_0_5.q)=0 v(xdut.xarray.xcell_0_5.qb)={vdd} v(xdut.xarray.xcell_0_6.q)=0 v(xdut.xarray.xcell_0_6.qb)={vdd} v(xdut.xarray.xcell_0_7.q)=0 v(xdut.xarray.xcell_0_7.qb)={vdd} v(xdut.xarray.xcell_0_8.q)=0 v(xdut.xarray.xcell_0_8.qb)={vdd} v(xdut.xarray.xcell_0_9.q)=0 v(xdut.xarray.xcell_0_9.qb)={vdd} v(xdut.xarray.xcell_0_10.q)=0 v(xdut.xarray.xcell_0_10.qb)={vdd} v(xdut.xarray.xcell_0_11.q)=0 v(xdut.xarray.xcell_0_11.qb)={vdd} v(xdut.xarray.xcell_0_12.q)=0 v(xdut.xarray.xcell_0_12.qb)={vdd} v(xdut.xarray.xcell_0_13.q)=0 v(xdut.xarray.xcell_0_13.qb)={vdd} v(xdut.xarray.xcell_0_14.q)=0 v(xdut.xarray.xcell_0_14.qb)={vdd} v(xdut.xarray.xcell_0_15.q)=0 v(xdut.xarray.xcell_0_15.qb)={vdd}
.ic v(xdut.xarray.xcell_1_0.q)=0 v(xdut.xarray.xcell_1_0.qb)={vdd} v(xdut.xarray.xcell_1_1.q)=0 v(xdut.xarray.xcell_1_1.qb)={vdd} v(xdut.xarray.xcell_1_2.q)=0 v(xdut.xarray.xcell_1_2.qb)={vdd} v(xdut.xarray.xcell_1_3.q)=0 v(xdut.xarray.xcell_1_3.qb)={vdd} v(xdut.xarray.xcell_1_4.q)=0 v(xdut.xarray.xcell_1_4.qb)={vdd} v(xdut.xarray.xcell_1_5.q)=0 v(xdut.xarray.xcell_1_5.qb)={vdd} v(xdut.xarray.xcell_1_6.q)=0 v(xdut.xarray.xcell_1_6.qb)={vdd} v(xdut.xarray.xcell_1_7.q)=0 v(xdut.xarray.xcell_1_7.qb)={vdd} v(xdut.xarray.xcell_1_8.q)=0 v(xdut.xarray.xcell_1_8.qb)={vdd} v(xdut.xarray.xcell_1_9.q)=0 v(xdut.xarray.xcell_1_9.qb)={vdd} v(xdut.xarray.xcell_1_10.q)=0 v(xdut.xarray.xcell_1_10.qb)={vdd} v(xdut.xarray.xcell_1_11.q)=0 v(xdut.xarray.xcell_1_11.qb)={vdd} v(xdut.xarray.xcell_1_12.q)=0 v(xdut.xarray.xcell_1_12.qb)={vdd} v(xdut.xarray.xcell_1_13.q)=0 v(xdut.xarray.xcell_1_13.qb)={vdd} v(xdut.xarray.xcell_1_14.q)=0 v(xdut.xarray.xcell_1_14.qb)={vdd} v(xdut.xarray.xcell_1_15.q)=0 v(xdut.xarray.xcell_1_15.qb)={vdd}
.ic v(xdut.xarray.xcell_2_0.q)=0 v(xdut.xarray.xcell_2_0.qb)={vdd} v(xdut.xarray.xcell_2_1.q)=0 v(xdut.xarray.xcell_2_1.qb)={vdd} v(xdut.xarray.xcell_2_2.q)=0 v(xdut.xarray.xcell_2_2.qb)={vdd} v(xdut.xarray.xcell_2_3.q)=0 v(xdut.xarray.xcell_2_3.qb)={vdd} v(xdut.xarray.xcell_2_4.q)=0 v(xdut.xarray.xcell_2_4.qb)={vdd} v(xdut.xarray.xcell_2_5.q)=0 v(xdut.xarray.xcell_2_5.qb)={vdd} v(xdut.xarray.xcell_2_6.q)=0 v(xdut.xarray.xcell_2_6.qb)={vdd} v(xdut.xarray.xcell_2_7.q)=0 v(xdut.xarray.xcell_2_7.qb)={vdd} v(xdut.xarray.xcell_2_8.q)=0 v(xdut.xarray.xcell_2_8.qb)={vdd} v(xdut.xarray.xcell_2_9.q)=0 v(xdut.xarray.xcell_2_9.qb)={vdd} v(xdut.xarray.xcell_2_10.q)=0 v(xdut.xarray.xcell_2_10.qb)={vdd} v(xdut.xarray.xcell_2_11.q)=0 v(xdut.xarray.xcell_2_11.qb)={vdd} v(xdut.xarray.xcell_2_12.q)=0 v(xdut.xarray.xcell_2_12.qb)={vdd} v(xdut.xarray.xcell_2_13.q)=0 v(xdut.xarray.xcell_2_13.qb)={vdd} v(xdut.xarray.xcell_2_14.q)=0 v(xdut.xarray.xcell_2_14.qb)={vdd} v(xdut.xarray.xcell_2_15.q)=0 v(xdut.xarray.xcell_2_15.qb)={vdd}
.ic v(xdut.xarray.xcell_3_0.q)=0 v(xdut.xarray.xcell_3_0.qb)={vdd} v(xdut.xarray.xcell_3_1.q)=0 v(xdut.xarray.xcell_3_1.qb)={vdd} v(xdut.xarray.xcell_3_2.q)=0 v(xdut.xarray.xcell_3_2.qb)={vdd} v(xdut.xarray.xcell_3_3.q)=0 v(xdut.xarray.xcell_3_3.qb)={vdd} v(xdut.xarray.xcell_3_4.q)=0 v(xdut.xarray.xcell_3_4.qb)={vdd} v(xdut.xarray.xcell_3_5.q)=0 v(xdut.xarray.xcell_3_5.qb)={vdd} v(xdut.xarray.xcell_3_6.q)=0 v(xdut.xarray.xcell_3_6.qb)={vdd} v(xdut.xarray.xcell_3_7.q)=0 v(xdut.xarray.xcell_3_7.qb)={vdd} v(xdut.xarray.xcell_3_8.q)=0 v(xdut.xarray.xcell_3_8.qb)={vdd} v(xdut.xarray.xcell_3_9.q)=0 v(xdut.xarray.xcell_3_9.qb)={vdd} v(xdut.xarray.xcell_3_10.q)=0 v(xdut.xarray.xcell_3_10.qb)={vdd} v(xdut.xarray.xcell_3_11.q)=0 v(xdut.xarray.xcell_3_11.qb)={vdd} v(xdut.xarray.xcell_3_12.q)=0 v(xdut.xarray.xcell_3_12.qb)={vdd} v(xdut.xarray.xcell_3_13.q)=0 v(xdut.xarray.xcell_3_13.qb)={vdd} v(xdut.xarray.xcell_3_14.q)=0 v(xdut.xarray.xcell_3_14.qb)={vdd} v(xdut.xarray.xcell_3_15.q)=0 v(xdut.xarray.xcell_3_15.qb)={vdd}
.ic v(xdut.xarray.xcell_4_0.q)=0 v(xdut.xarray.xcell_4_0.qb)={vdd} v(xdut.xarray.xcell_4_1.q)=0 v(xdut.xarray.xcell_4_1.qb)={vdd} v(xdut.xarray.xcell_4_2.q)=0 v(xdut.xarray.xcell_4_2.qb)={vdd} v(xdut.xarray.xcell_4_3.q)=0 v(xdut.xarray.xcell_4_3.qb)={vdd} v(xdut.xarray.xcell_4_4.q)=0 v(xdut.xarray.xcell_4_4.qb)={vdd} v(xdut.xarray.xcell_4_5.q)=0 v(xdut.xarray.xcell_4_5.qb)={vdd} v(xdut.xarray.xcell_4_6.q)=0 v(xdut.xarray.xcell_4_6.qb)={vdd} v(xdut.xarray.xcell_4_7.q)=0 v(xdut.xarray.xcell_4_7.qb)={vdd} v(xdut.xarray.xcell_4_8.q)=0 v(xdut.xarray.xcell_4_8.qb)={vdd} v(xdut.xarray.xcell_4_9.q)=0 v(xdut.xarray.xcell_4_9.qb)={vdd} v(xdut.xarray.xcell_4_10.q)=0 v(xdut.xarray.xcell_4_10.qb)={vdd} v(xdut.xarray.xcell_4_11.q)=0 v(xdut.xarray.xcell_4_11.qb)={vdd} v(xdut.xarray.xcell_4_12.q)=0 v(xdut.xarray.xcell_4_12.qb)={vdd} v(xdut.xarray.xcell_4_13.q)=0 v(xdut.xarray.xcell_4_13.qb)={vdd} v(xdut.xarray.xcell_4_14.q)=0 v(xdut.xarray.xcell_4_14.qb)={vdd} v(xdut.xarray.xcell_4_15.q)=0 v(xdut.xarray.xcell_4_15.qb)={vdd}
.ic v(xdut.xarray.xcell_5_0.q)=0 v(xdut.xarray.xcell_5_0.qb)={vdd} v(xdut.xarray.xcell_5_1.q)=0 v(xdut.xarray.xcell_5_1.qb)={vdd} v(xdut.xarray.xcell_5_2.q)=0 v(xdut.xarray.xcell_5_2.qb)={vdd} v(xdut.xarray.xcell_5_3.q)=0 v(xdut.xarray.xcell_5_3.qb)={vdd} v(xdut.xarray.xcell_5_4.q)=0 v(xdut.xarray.xcell_5_4.qb)={vdd} v(xdut.xarray.xcell_5_5.q)=0 v(xdut.xarray.xcell_5_5.qb)={vdd} v(xdut.xarray.xcell_5_6.q)=0 v(xdut.xarray.xcell_5_6.qb)={vdd} v(xdut.xarray.xcell_5_7.q)=0 v(xdut.xarray.xcell_5_7.qb)={vdd} v(xdut.xarray.xcell_5_8.q)=0 v(xdut.xarray.xcell_5_8.qb)={vdd} v(xdut.xarray.xcell_5_9.q)=0 v(xdut.xarray.xcell_5_9.qb)={vdd} v(xdut.xarray.xcell_5_10.q)=0 v(xdut.xarray.xcell_5_10.qb)={vdd} v(xdut.xarray.xcell_5_11.q)=0 v(xdut.xarray.xcell_5_11.qb)={vdd} v(xdut.xarray.xcell_5_12.q)=0 v(xdut.xarray.xcell_5_12.qb)={vdd} v(xdut.xarray.xcell_5_13.q)=0 v(xdut.xarray.xcell_5_13.qb)={vdd} v(xdut.xarray.xcell_5_14.q)=0 v(xdut.xarray.xcell_5_14.qb)={vdd} v(xdut.xarray.xcell_5_15.q)=0 v(xdut.xarray.xcell_5_15.qb)={vdd}
.ic v(xdut.xarray.xcell_6_0.q)=0 v(xdut.xarray.xcell_6_0.qb)={vdd} v(xdut.xarray.xcell_6_1.q)=0 v(xdut.xarray.xcell_6_1.qb)={vdd} v(xdut.xarray.xcell_6_2.q)=0 v(xdut.xarray.xcell_6_2.qb)={vdd} v(xdut.xarray.xcell_6_3.q)=0 v(xdut.xarray.xcell_6_3.qb)={vdd} v(xdut.xarray.xcell_6_4.q)=0 v(xdut.xarray.xcell_6_4.qb)={vdd} v(xdut.xarray.xcell_6_5.q)=0 v(xdut.xarray.xcell_6_5.qb)={vdd} v(xdut.xarray.xcell_6_6.q)=0 v(xdut.xarray.xcell_6_6.qb)={vdd} v(xdut.xarray.xcell_6_7.q)=0 v(xdut.xarray.xcell_6_7.qb)={vdd} v(xdut.xarray.xcell_6_8.q)=0 v(xdut.xarray.xcell_6_8.qb)={vdd} v(xdut.xarray.xcell_6_9.q)=0 v(xdut.xarray.xcell_6_9.qb)={vdd} v(xdut.xarray.xcell_6_10.q)=0 v(xdut.xarray.xcell_6_10.qb)={vdd} v(xdut.xarray.xcell_6_11.q)=0 v(xdut.xarray.xcell_6_11.qb)={vdd} v(xdut.xarray.xcell_6_12.q)=0 v(xdut.xarray.xcell_6_12.qb)={vdd} v(xdut.xarray.xcell_6_13.q)=0 v(xdut.xarray.xcell_6_13.qb)={vdd} v(xdut.xarray.xcell_6_14.q)=0 v(xdut.xarray.xcell_6_14.qb)={vdd} v(xdut.xarray.xcell_6_15.q)=0 v(xdut.xarray.xcell_6_15.qb)={vdd}
.ic v(xdut.xarray.xcell_7_0.q)=0 v(xdut.xarray.xcell_7_0.qb)={vdd} v(xdut.xarray.xcell_7_1.q)=0 v(xdut.xarray.xcell_7_1.qb)={vdd} v(xdut.xarray.xcell_7_2.q)=0 v(xdut.xarray.xcell_7_2.qb)={vdd} v(xdut.xarray.xcell_7_3.q)=0 v(xdut.xarray.xcell_7_3.qb)={vdd} v(xdut.xarray.xcell_7_4.q)=0 v(xdut.xarray.xcell_7_4.qb)={vdd} v(xdut.xarray.xcell_7_5.q)=0 v(xdut.xarray.xcell_7_5.qb)={vdd} v(xdut.xarray.xcell_7_6.q)=0 v(xdut.xarray.xcell_7_6.qb)={vdd} v(xdut.xarray.xcell_7_7.q)=0 v(xdut.xarray.xcell_7_7.qb)={vdd} v(xdut.xarray.xcell_7_8.q)=0 v(xdut.xarray.xcell_7_8.qb)={vdd} v(xdut.xarray.xcell_7_9.q)=0 v(xdut.xarray.xcell_7_9.qb)={vdd} v(xdut.xarray.xcell_7_10.q)=0 v(xdut.xarray.xcell_7_10.qb)={vdd} v(xdut.xarray.xcell_7_11.q)=0 v(xdut.xarray.xcell_7_11.qb)={vdd} v(xdut.xarray.xcell_7_12.q)=0 v(xdut.xarray.xcell_7_12.qb)={vdd} v(xdut.xarray.xcell_7_13.q)=0 v(xdut.xarray.xcell_7_13.qb)={vdd} v(xdut.xarray.xcell_7_14.q)=0 v(xdut.xarray.xcell_7_14.qb)={vdd} v(xdut.xarray.xcell_7_15.q)=0 v(xdut.xarray.xcell_7_15.qb)={vdd}
.ic v(xdut.xarray.xcell_8_0.q)=0 v(xdut.xarray.xcell_8_0.qb)={vdd} v(xdut.xarray.xcell_8_1.q)=0 v(xdut.xarray.xcell_8_1.qb)={vdd} v(xdut.xarray.xcell_8_2.q)=0 v(xdut.xarray.xcell_8_2.qb)={vdd} v(xdut.xarray.xcell_8_3.q)=0 v(xdut.xarray.xcell_8_3.qb)={vdd} v(xdut.xarray.xcell_8_4.q)=0 v(xdut.xarray.xcell_8_4.qb)={vdd} v(xdut.xarray.xcell_8_5.q)=0 v(xdut.xarray.xcell_8_5.qb)={vdd} v(xdut.xarray.xcell_8_6.q)=0 v(xdut.xarray.xcell_8_6.qb)={vdd} v(xdut.xarray.xcell_8_7.q)=0 v(xdut.xarray.xcell_8_7.qb)={vdd} v(xdut.xarray.xcell_8_8.q)=0 v(xdut.xarray.xcell_8_8.qb)={vdd} v(xdut.xarray.xcell_8_9.q)=0 v(xdut.xarray.xcell_8_9.qb)={vdd} v(xdut.xarray.xcell_8_10.q)=0 v(xdut.xarray.xcell_8_10.qb)={vdd} v(xdut.xarray.xcell_8_11.q)=0 v(xdut.xarray.xcell_8_11.qb)={vdd} v(xdut.xarray.xcell_8_12.q)=0 v(xdut.xarray.xcell_8_12.qb)={vdd} v(xdut.xarray.xcell_8_13.q)=0 v(xdut.xarray.xcell_8_13.qb)={vdd} v(xdut.xarray.xcell_8_14.q)=0 v(xdut.xarray.xcell_8_14.qb)={vdd} v(xdut.xarray.xcell_8_15.q)=0 v(xdut.xarray.xcell_8_15.qb)={vdd}
.ic v(xdut.xarray.xcell_9_0.q)=0 v(xdut.xarray.xcell_9_0.qb)={vdd} v(xdut.xarray.xcell_9_1.q)=0 v(xdut.xarray.xcell_9_1.qb)={vdd} v(xdut.xarray.xcell_9_2.q)=0 v(xdut.xarray.xcell_9_2.qb)={vdd} v(xdut.xarray.xcell_9_3.q)=0 v(xdut.xarray.xcell_9_3.qb)={vdd} v(xdut.xarray.xcell_9_4.q)=0 v(xdut.xarray.xcell_9_4.qb)={vdd} v(xdut.xarray.xcell_9_5.q)=0 v(xdut.xarray.xcell_9_5.qb)={vdd} v(xdut.xarray.xcell_9_6.q)=0 v(xdut.xarray.xcell_9_6.qb)={vdd} v(xdut.xarray.xcell_9_7.q)=0 v(xdut.xarray.xcell_9_7.qb)={vdd} v(xdut.xarray.xcell_9_8.q)=0 v(xdut.xarray.xcell_9_8.qb)={vdd} v(xdut.xarray.xcell_9_9.q)=0 v(xdut.xarray.xcell_9_9.qb)={vdd} v(xdut.xarray.xcell_9_10.q)=0 v(xdut.xarray.xcell_9_10.qb)={vdd} v(xdut.xarray.xcell_9_11.q)=0 v(xdut.xarray.xcell_9_11.qb)={vdd} v(xdut.xarray.xcell_9_12.q)=0 v(xdut.xarray.xcell_9_12.qb)={vdd} v(xdut.xarray.xcell_9_13.q)=0 v(xdut.xarray.xcell_9_13.qb)={vdd} v(xdut.xarray.xcell_9_14.q)=0 v(xdut.xarray.xcell_9_14.qb)={vdd} v(xdut.xarray.xcell_9_15.q)=0 v(xdut.xarray.xcell_9_15.qb)={vdd}
.ic v(xdut.xarray.xcell_10_0.q)=0 v(xdut.xarray.xcell_10_0.qb)={vdd} v(xdut.xarray.xcell_10_1.q)=0 v(xdut.xarray.xcell_10_1.qb)={vdd} v(xdut.xarray.xcell_10_2.q)=0 v(xdut.xarray.xcell_10_2.qb)={vdd} v(xdut.xarray.xcell_10_3.q)=0 v(xdut.xarray.xcell_10_3.qb)={vdd} v(xdut.xarray.xcell_10_4.q)=0 v(xdut.xarray.xcell_10_4.qb)={vdd} v(xdut.xarray.xcell_10_5.q)=0 v(xdut.xarray.xcell_10_5.qb)={vdd} v(xdut.xarray.xcell_10_6.q)=0 v(xdut.xarray.xcell_10_6.qb)={vdd} v(xdut.xarray.xcell_10_7.q)=0 v(xdut.xarray.xcell_10_7.qb)={vdd} v(xdut.xarray.xcell_10_8.q)=0 v(xdut.xarray.xcell_10_8.qb)={vdd} v(xdut.xarray.xcell_10_9.q)=0 v(xdut.xarray.xcell_10_9.qb)={vdd} v(xdut.xarray.xcell_10_10.q)=0 v(xdut.xarray.xcell_10_10.qb)={vdd} v(xdut.xarray.xcell_10_11.q)=0 v(xdut.xarray.xcell_10_11.qb)={vdd} v(xdut.xarray.xcell_10_12.q)=0 v(xdut.xarray.xcell_10_12.qb)={vdd} v(xdut.xarray.xcell_10_13.q)=0 v(xdut.xarray.xcell_10_13.qb)={vdd} v(xdut.xarray.xcell_10_14.q)=0 v(xdut.xarray.xcell_10_14.qb)={vdd} v(xdut.xarray.xcell_10_15.q)=0 v(xdut.xarray.xcell_10_15.qb)={vdd}
.ic v(xdut.xarray.xcell_11_0.q)=0 v(xdut.xarray.xcell_11_0.qb)={vdd} v(xdut.xarray.xcell_11_1.q)=0 v(xdut.xarray.xcell_11_1.qb)={vdd} v(xdut.xarray.xcell_11_2.q)=0 v(xdut.xarray.xcell_11_2.qb)={vdd} v(xdut.xarray.xcell_11_3.q)=0 v(xdut.xarray.xcell_11_3.qb)={vdd} v(xdut.xarray.xcell_11_4.q)=0 v(xdut.xarray.xcell_11_4.qb)={vdd} v(xdut.xarray.xcell_11_5.q)=0 v(xdut.xarray.xcell_11_5.qb)={vdd} v(xdut.xarray.xcell_11_6.q)=0 v(xdut.xarray.xcell_11_6.qb)={vdd} v(xdut.xarray.xcell_11_7.q)=0 v(xdut.xarray.xcell_11_7.qb)={vdd} v(xdut.xarray.xcell_11_8.q)=0 v(xdut.xarray.xcell_11_8.qb)={vdd} v(xdut.xarray.xcell_11_9.q)=0 v(xdut.xarray.xcell_11_9.qb)={vdd} v(xdut.xarray.xcell_11_10.q)=0 v(xdut.xarray.xcell_11_10.qb)={vdd} v(xdut.xarray.xcell_11_11.q)=0 v(xdut.xarray.xcell_11_11.qb)={vdd} v(xdut.xarray.xcell_11_12.q)=0 v(xdut.xarray.xcell_11_12.qb)={vdd} v(xdut.xarray.xcell_11_13.q)=0 v(xdut.xarray.xcell_11_13.qb)={vdd} v(xdut.xarray.xcell_11_14.q)=0 v(xdut.xarray.xcell_11_14.qb)={vdd} v(xdut.xarray.xcell_11_15.q)=0 v(xdut.xarray.xcell_11_15.qb)={vdd}
.ic v(xdut.xarray.xcell_12_0.q)=0 v(xdut.xarray.xcell_12_0.qb)={vdd} v(xdut.xarray.xcell_12_1.q)=0 v(xdut.xarray.xcell_12_1.qb)={vdd} v(xdut.xarray.xcell_12_2.q)=0 v(xdut.xarray.xcell_12_2.qb)={vdd} v(xdut.xarray.xcell_12_3.q)=0 v(xdut.xarray.xcell_12_3.qb)={vdd} v(xdut.xarray.xcell_12_4.q)=0 v(xdut.xarray.xcell_12_4.qb)={vdd} v(xdut.xarray.xcell_12_5.q)=0 v(xdut.xarray.xcell_12_5.qb)={vdd} v(xdut.xarray.xcell_12_6.q)=0 v(xdut.xarray.xcell_12_6.qb)={vdd} v(xdut.xarray.xcell_12_7.q)=0 v(xdut.xarray.xcell_12_7.qb)={vdd} v(xdut.xarray.xcell_12_8.q)=0 v(xdut.xarray.xcell_12_8.qb)={vdd} v(xdut.xarray.xcell_12_9.q)=0 v(xdut.xarray.xcell_12_9.qb)={vdd} v(xdut.xarray.xcell_12_10.q)=0 v(xdut.xarray.xcell_12_10.qb)={vdd} v(xdut.xarray.xcell_12_11.q)=0 v(xdut.xarray.xcell_12_11.qb)={vdd} v(xdut.xarray.xcell_12_12.q)=0 v(xdut.xarray.xcell_12_12.qb)={vdd} v(xdut.xarray.xcell_12_13.q)=0 v(xdut.xarray.xcell_12_13.qb)={vdd} v(xdut.xarray.xcell_12_14.q)=0 v(xdut.xarray.xcell_12_14.qb)={vdd} v(xdut.xarray.xcell_12_15.q)=0 v(xdut.xarray.xcell_12_15.qb)={vdd}
.ic v(xdut.xarray.xcell_13_0.q)=0 v(xdut.xarray.xcell_13_0.qb)={vdd} v(xdut.xarray.xcell_13_1.q)=0 v(xdut.xarray.xcell_13_1.qb)={vdd} v(xdut.xarray.xcell_13_2.q)=0 v(xdut.xarray.xcell_13_2.qb)={vdd} v(xdut.xarray.xcell_13_3.q)=0 v(xdut.xarray.xcell_13_3.qb)={vdd} v(xdut.xarray.xcell_13_4.q)=0 v(xdut.xarray.xcell_13_4.qb)={vdd} v(xdut.xarray.xcell_13_5.q)=0 v(xdut.xarray.xcell_13_5.qb)={vdd} v(xdut.xarray.xcell_13_6.q)=0 v(xdut.xarray.xcell_13_6.qb)={vdd} v(xdut.xarray.xcell_13_7.q)=0 v(xdut.xarray.xcell_13_7.qb)={vdd} v(xdut.xarray.xcell_13_8.q)=0 v(xdut.xarray.xcell_13_8.qb)={vdd} v(xdut.xarray.xcell_13_9.q)=0 v(xdut.xarray.xcell_13_9.qb)={vdd} v(xdut.xarray.xcell_13_10.q)=0 v(xdut.xarray.xcell_13_10.qb)={vdd} v(xdut.xarray.xcell_13_11.q)=0 v(xdut.xarray.xcell_13_11.qb)={vdd} v(xdut.xarray.xcell_13_12.q)=0 v(xdut.xarray.xcell_13_12.qb)={vdd} v(xdut.xarray.xcell_13_13.q)=0 v(xdut.xarray.xcell_13_13.qb)={vdd} v(xdut.xarray.xcell_13_14.q)=0 v(xdut.xarray.xcell_13_14.qb)={vdd} v(xdut.xarray.xcell_13_15.q)=0 v(xdut.xarray.xcell_13_15.qb)={vdd}
.ic v(xdut.xarray.xcell_14_0.q)=0 v(xdut.xarray.xcell_14_0.qb)={vdd} v(xdut.xarray.xcell_14_1.q)=0 v(xdut.xarray.xcell_14_1.qb)={vdd} v(xdut.xarray.xcell_14_2.q)=0 v(xdut.xarray.xcell_14_2.qb)={vdd} v(xdut.xarray.xcell_14_3.q)=0 v(xdut.xarray.xcell_14_3.qb)={vdd} v(xdut.xarray.xcell_14_4.q)=0 v(xdut.xarray.xcell_14_4.qb)={vdd} v(xdut.xarray.xcell_14_5.q)=0 v(xdut.xarray.xcell_14_5.qb)={vdd} v(xdut.xarray.xcell_14_6.q)=0 v(xdut.xarray.xcell_14_6.qb)={vdd} v(xdut.xarray.xcell_14_7.q)=0 v(xdut.xarray.xcell_14_7.qb)={vdd} v(xdut.xarray.xcell_14_8.q)=0 v(xdut.xarray.xcell_14_8.qb)={vdd} v(xdut.xarray.xcell_14_9.q)=0 v(xdut.xarray.xcell_14_9.qb)={vdd} v(xdut.xarray.xcell_14_10.q)=0 v(xdut.xarray.xcell_14_10.qb)={vdd} v(xdut.xarray.xcell_14_11.q)=0 v(xdut.xarray.xcell_14_11.qb)={vdd} v(xdut.xarray.xcell_14_12.q)=0 v(xdut.xarray.xcell_14_12.qb)={vdd} v(xdut.xarray.xcell_14_13.q)=0 v(xdut.xarray.xcell_14_13.qb)={vdd} v(xdut.xarray.xcell_14_14.q)=0 v(xdut.xarray.xcell_14_14.qb)={vdd} v(xdut.xarray.xcell_14_15.q)=0 v(xdut.xarray.xcell_14_15.qb)={vdd}
.ic v(xdut.xarray.xcell_15_0.q)=0 v(xdut.xarray.xcell_15_0.qb)={vdd} v(xdut.xarray.xcell_15_1.q)=0 v(xdut.xarray.xcell_15_1.qb)={vdd} v(xdut.xarray.xcell_15_2.q)=0 v(xdut.xarray.xcell_15_2.qb)={vdd} v(xdut.xarray.xcell_15_3.q)=0 v(xdut.xarray.xcell_15_3.qb)={vdd} v(xdut.xarray.xcell_15_4.q)=0 v(xdut.xarray.xcell_15_4.qb)={vdd} v(xdut.xarray.xcell_15_5.q)=0 v(xdut.xarray.xcell_15_5.qb)={vdd} v(xdut.xarray.xcell_15_6.q)=0 v(xdut.xarray.xcell_15_6.qb)={vdd} v(xdut.xarray.xcell_15_7.q)=0 v(xdut.xarray.xcell_15_7.qb)={vdd} v(xdut.xarray.xcell_15_8.q)=0 v(xdut.xarray.xcell_15_8.qb)={vdd} v(xdut.xarray.xcell_15_9.q)=0 v(xdut.xarray.xcell_15_9.qb)={vdd} v(xdut.xarray.xcell_15_10.q)=0 v(xdut.xarray.xcell_15_10.qb)={vdd} v(xdut.xarray.xcell_15_11.q)=0 v(xdut.xarray.xcell_15_11.qb)={vdd} v(xdut.xarray.xcell_15_12.q)=0 v(xdut.xarray.xcell_15_12.qb)={vdd} v(xdut.xarray.xcell_15_13.q)=0 v(xdut.xarray.xcell_15_13.qb)={vdd} v(xdut.xarray.xcell_15_14.q)=0 v(xdut.xarray.xcell_15_14.qb)={vdd} v(xdut.xarray.xcell_15_15.q)=0 v(xdut.xarray.xcell_15_15.qb)={vdd}
.ic v(xdut.xlatch0.q_b)={vdd} v(xdut.xlatch0.q_i)=0 v(xdut.xlatch1.q_b)={vdd} v(xdut.xlatch1.q_i)=0 v(xdut.xlatch2.q_b)={vdd} v(xdut.xlatch2.q_i)=0 v(xdut.xlatch3.q_b)={vdd} v(xdut.xlatch3.q_i)=0

vperiod period_node 0 {tper}

.tran 1n {3.15*tper} 0 {tper/200}
.control
run
let period = v(period_node)[0]
let half = v(vdd)[0]/2
let power_vdd = -v(vdd)*i(vdd)
let power_vpre = -v(vpre_raw)*i(vpre_src)
let power = power_vdd + power_vpre
let from = 2.1*period
let to = 3.1*period
meas tran read_energy integ power from=$&from to=$&to
meas tran vpre_energy integ power_vpre from=$&from to=$&to
let read_pj = 1e12*read_energy
let vpre_pj = 1e12*vpre_energy
echo "read_word_pj = $&read_pj"
echo "vpre_share_pj = $&vpre_pj"
let begin = 2.1*period
meas tran enable when v(xdut.sae_int)=$&half rise=1 td=$&begin
meas tran in_p0 find v(xdut.sap0) at=$&enable
meas tran in_n0 find v(xdut.san0) at=$&enable
let split0 = 1000*abs(in_p0-in_n0)
echo "split_at_enable_mv = $&split0"
meas tran in_p1 find v(xdut.sap1) at=$&enable
meas tran in_n1 find v(xdut.san1) at=$&enable
let split1 = 1000*abs(in_p1-in_n1)
echo "split_at_enable_mv = $&split1"
meas tran in_p2 find v(xdut.sap2) at=$&enable
meas tran in_n2 find v(xdut.san2) at=$&enable
let split2 = 1000*abs(in_p2-in_n2)
echo "split_at_enable_mv = $&split2"
meas tran in_p3 find v(xdut.sap3) at=$&enable
meas tran in_n3 find v(xdut.san3) at=$&enable
let split3 = 1000*abs(in_p3-in_n3)
echo "split_at_enable_mv = $&split3"
meas tran q0_end find v(q0) at=$&to
meas tran q1_end find v(q1) at=$&to
meas tran q2_end find v(q2) at=$&to
meas tran q3_end find v(q3) at=$&to
.endc
.end
