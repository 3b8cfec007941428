* COLUMN SELECT LINE
.subckt control_select high low enable sel sel_n vdd vss
xgate_ph gate_n high vdd vdd sg13_lv_pmos w=0.4u l=0.13u            $ only recharges gate_n
xgate_pl gate_n low vdd vdd sg13_lv_pmos w=0.4u l=0.13u             $ only recharges gate_n
xgate_pe gate_n enable vdd vdd sg13_lv_pmos w=0.4u l=0.13u          $ only recharges gate_n
xgate_ne gate_n enable mid_high vss sg13_lv_nmos w=0.8u l=0.13u     $ stack of three, enable last
xgate_nh mid_high high mid_low vss sg13_lv_nmos w=0.8u l=0.13u      $ stack of three
xgate_nl mid_low low vss vss sg13_lv_nmos w=0.8u l=0.13u            $ stack of three

xsel_p sel gate_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u               $ 20 fF line
xsel_n sel gate_n vss vss sg13_lv_nmos w=0.7u l=0.13u               $ 20 fF line

* sel_n gets its own small stage to avoid waiting on the slow sel edge
xmid_p sel_mid gate_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ one inverter of load
xmid_n sel_mid gate_n vss vss sg13_lv_nmos w=0.3u l=0.13u           $ one inverter of load
xseln_p sel_n sel_mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u           $ 25 fF line
xseln_n sel_n sel_mid vss vss sg13_lv_nmos w=0.9u l=0.13u           $ 25 fF line
.ends

.subckt control clk ce we tm sae a1 a0 pre_n wlen wden sae_int sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n tm_b tm_n vdd vss
* ACCESS
xaccess_pc access_n clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u         $ rise ends the access at CLK fall
xaccess_pe access_n ce vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ matches the CLK device
xaccess_nc access_n clk access_mid vss sg13_lv_nmos w=2u l=0.13u    $ series pair, starts the wordline path
xaccess_ne access_mid ce vss vss sg13_lv_nmos w=2u l=0.13u          $ series pair, starts the wordline path

xaccess_p access access_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ one NAND3 gate of load
xaccess_n access access_n vss vss sg13_lv_nmos w=0.4u l=0.13u       $ one NAND3 gate of load

* TEST MODE AND WRITE
xtmn_p tm_n tm vdd vdd sg13_lv_pmos w=0.8u l=0.13u                  $ static, 20 fF and local gates
xtmn_n tm_n tm vss vss sg13_lv_nmos w=0.5u l=0.13u                  $ static, 20 fF and local gates
xtmb_p tm_b tm_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u                $ static, 20 fF
xtmb_n tm_b tm_n vss vss sg13_lv_nmos w=0.5u l=0.13u                $ static, 20 fF

xwen_p we_n we vdd vdd sg13_lv_pmos w=0.3u l=0.13u                  $ static, one gate of load
xwen_n we_n we vss vss sg13_lv_nmos w=0.2u l=0.13u                  $ static, one gate of load

* read or write access, never in test mode
xrw_pt rw_mid tm vdd vdd sg13_lv_pmos w=2u l=0.13u                  $ series pair, rise sets CLK to WLEN
xrw_pa rw_access access_n rw_mid vdd sg13_lv_pmos w=2u l=0.13u      $ series pair, rise sets CLK to WLEN
xrw_na rw_access access_n vss vss sg13_lv_nmos w=1.5u l=0.13u       $ fall ends WLEN and WDEN
xrw_nt rw_access tm vss vss sg13_lv_nmos w=0.3u l=0.13u             $ static

* PRECHARGE RELEASE
* The loaded WLEN and WDEN nets are sensed, not their gate outputs, so PRE_N
* can only fall once both enables have really reached ground.
xidle_pt idle_top tm vdd vdd sg13_lv_pmos w=0.8u l=0.13u            $ stack of three, PRE_N fall path
xidle_pw idle_mid wden idle_top vdd sg13_lv_pmos w=0.8u l=0.13u     $ stack of three, PRE_N fall path
xidle_pl idle wlen idle_mid vdd sg13_lv_pmos w=0.8u l=0.13u         $ stack of three, PRE_N fall path
xidle_nt idle tm vss vss sg13_lv_nmos w=0.6u l=0.13u                $ sets test mode entry
xidle_nw idle wden vss vss sg13_lv_nmos w=0.3u l=0.13u              $ fall not timed
xidle_nl idle wlen vss vss sg13_lv_nmos w=0.3u l=0.13u              $ fall not timed

xbusy_p busy idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ sets test mode entry
xbusy_n busy idle vss vss sg13_lv_nmos w=1u l=0.13u                 $ fall starts the precharge

* pre_b is low while accessed, in test mode, or while an enable is still high
xpreb_pc pre_top clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u            $ series pair into the PRE_N driver
xpreb_pe pre_top ce vdd vdd sg13_lv_pmos w=2.5u l=0.13u             $ series pair into the PRE_N driver
xpreb_pb pre_b busy pre_top vdd sg13_lv_pmos w=2.5u l=0.13u         $ series pair into the PRE_N driver
xpreb_nc pre_b clk pre_mid vss sg13_lv_nmos w=4u l=0.13u            $ series pair, sets CLK to PRE_N
xpreb_ne pre_mid ce vss vss sg13_lv_nmos w=4u l=0.13u               $ series pair, sets CLK to PRE_N
xpreb_nb pre_b busy vss vss sg13_lv_nmos w=0.8u l=0.13u             $ holds pre_b, sets test mode entry

* Wide PMOS are split into fingers of 6 um or less. The kit model loses drive
* on single fingers wider than about 10 um at 0.55 V.
xpre_p pre_n pre_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2          $ 85 fF of precharge gates and wire
xpre_n pre_n pre_b vss vss sg13_lv_nmos w=4u l=0.13u                $ fall eats into the precharge time

* WORDLINE ENABLE
* sae_n is the node that drives SAE_INT, so WLEN ends one gate delay after the
* amplifier is enabled rather than three.
xwlg_pp wlen_n pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ never the first to end WLEN
xwlg_pr wlen_n rw_access vdd vdd sg13_lv_pmos w=2u l=0.13u          $ ends WLEN at CLK fall
xwlg_ps wlen_n sae_n vdd vdd sg13_lv_pmos w=4u l=0.13u              $ ends WLEN on sense enable
xwlg_pl wlen_n unsensed vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ only keeps the gate static
xwlg_np wlen_n pre_n wlg_high vss sg13_lv_nmos w=2.6u l=0.13u       $ stack of four, PRE_N last
xwlg_nr wlg_high rw_access wlg_mid vss sg13_lv_nmos w=2.6u l=0.13u  $ stack of four
xwlg_ns wlg_mid sae_n wlg_low vss sg13_lv_nmos w=2.6u l=0.13u       $ stack of four
xwlg_nl wlg_low unsensed vss vss sg13_lv_nmos w=2.6u l=0.13u        $ stack of four

xwlen_p wlen wlen_n vdd vdd sg13_lv_pmos w=6u l=0.13u               $ four row groups, 16 row PMOS and 20 fF of wire
xwlen_n wlen wlen_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2          $ quick end of the bitline split, 16 row PMOS of 2.5 um

* SENSE HELD
* SAE can fall while CLK is still high, and sae_n alone would then open the
* wordline a second time. A NAND SR latch is set by SAE_INT (sae_n low) and
* cleared while access is low, so unsensed keeps WLEN low for the rest of the
* access whenever SAE falls. CLK is low at power-up, which leaves it cleared.
xsns_ps sensed sae_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ set, edge not timed
xsns_pu sensed unsensed vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsns_ns sensed sae_n sns_mid vss sg13_lv_nmos w=0.3u l=0.13u        $ series pair, clear path
xsns_nu sns_mid unsensed vss vss sg13_lv_nmos w=0.3u l=0.13u
xuns_ps unsensed sensed vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ rise in the CLK-low phase, not timed
xuns_pa unsensed access vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xuns_ns unsensed sensed uns_mid vss sg13_lv_nmos w=0.5u l=0.13u     $ series pair, one 2.6 um gate of load
xuns_na uns_mid access vss vss sg13_lv_nmos w=0.5u l=0.13u

* WRITE DRIVER ENABLE
xwdg_pp wden_n pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u            $ never the first to end WDEN
xwdg_pw wden_n we vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ static input
xwdg_pr wden_n rw_access vdd vdd sg13_lv_pmos w=0.5u l=0.13u        $ ends WDEN at CLK fall
xwdg_np wden_n pre_n wdg_high vss sg13_lv_nmos w=0.5u l=0.13u       $ stack of three, PRE_N last
xwdg_nw wdg_high we wdg_low vss sg13_lv_nmos w=0.5u l=0.13u         $ stack of three
xwdg_nr wdg_low rw_access vss vss sg13_lv_nmos w=0.5u l=0.13u       $ stack of three

xwden_p wden wden_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ eight 0.8 um gates and 10 fF of wire
xwden_n wden wden_n vss vss sg13_lv_nmos w=1.2u l=0.13u             $ same load, sets CLK to WDEN fall

* SENSE ENABLE
xsag_ps sae_n sae vdd vdd sg13_lv_pmos w=1.2u l=0.13u               $ sets the SAE_INT fall
xsag_pa sae_n access vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ sets the SAE_INT fall at CLK fall
xsag_pw sae_n we_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static input
xsag_ns sae_n sae sag_high vss sg13_lv_nmos w=2u l=0.13u            $ stack of three, SAE last
xsag_na sag_high access sag_low vss sg13_lv_nmos w=2u l=0.13u       $ stack of three
xsag_nw sag_low we_n vss vss sg13_lv_nmos w=2u l=0.13u              $ stack of three

xsae_p sae_int sae_n vdd vdd sg13_lv_pmos w=4.2u l=0.13u            $ 45 fF of tails, resets and wire
xsae_n sae_int sae_n vss vss sg13_lv_nmos w=2.8u l=0.13u            $ 45 fF of tails, resets and wire

* COLUMN SELECT
* The select lines follow access, and stay on throughout test mode.
xen_pa select_enable access_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ four NAND3 gates of load
xen_pt select_enable tm_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u       $ static input
xen_na select_enable access_n en_mid vss sg13_lv_nmos w=1u l=0.13u  $ series pair, fall ends the select
xen_nt en_mid tm_n vss vss sg13_lv_nmos w=1u l=0.13u                $ series pair

xa1n_p a1_n a1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u                  $ two NAND3 gates of load
xa1n_n a1_n a1 vss vss sg13_lv_nmos w=0.3u l=0.13u                  $ two NAND3 gates of load
xa0n_p a0_n a0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u                  $ two NAND3 gates of load
xa0n_n a0_n a0 vss vss sg13_lv_nmos w=0.3u l=0.13u                  $ two NAND3 gates of load

xsel0 a1_n a0_n select_enable sel0 sel0_n vdd vss control_select
xsel1 a1_n a0 select_enable sel1 sel1_n vdd vss control_select
xsel2 a1 a0_n select_enable sel2 sel2_n vdd vss control_select
xsel3 a1 a0 select_enable sel3 sel3_n vdd vss control_select

* WIRE ESTIMATES
cpre pre_n vss {30f*wire}       $ 30 fF along 16 columns and 4 amplifiers
cwlen wlen vss {20f*wire}       $ 20 fF up the row decoder
cwden wden vss {10f*wire}       $ 10 fF to 4 write drivers
csae sae_int vss {10f*wire}     $ 10 fF to 4 amplifiers
csel0 sel0 vss {15f*wire}       $ 15 fF across 4 bits
csel1 sel1 vss {15f*wire}       $ 15 fF across 4 bits
csel2 sel2 vss {15f*wire}       $ 15 fF across 4 bits
csel3 sel3 vss {15f*wire}       $ 15 fF across 4 bits
csel0n sel0_n vss {15f*wire}    $ 15 fF across 4 bits
csel1n sel1_n vss {15f*wire}    $ 15 fF across 4 bits
csel2n sel2_n vss {15f*wire}    $ 15 fF across 4 bits
csel3n sel3_n vss {15f*wire}    $ 15 fF across 4 bits
ctmb tm_b vss {10f*wire}        $ 10 fF to 4 amplifiers
ctmn tm_n vss {10f*wire}        $ 10 fF to 4 amplifiers
.ends
