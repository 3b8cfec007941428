* PREDECODER 2:4
.subckt row_decoder_predecode high low out0 out1 out2 out3 vdd vss
xhigh_p high_n high vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ two NOR2 gates of load
xhigh_n high_n high vss vss sg13_lv_nmos w=0.4u l=0.13u         $ two NOR2 gates of load
xlow_p low_n low vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ two NOR2 gates of load
xlow_n low_n low vss vss sg13_lv_nmos w=0.4u l=0.13u            $ two NOR2 gates of load

* one-hot lines as NOR2 of the inputs or their complements
xout0_pa mid0 high vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ series pair into four row gates
xout0_pb out0 low mid0 vdd sg13_lv_pmos w=1.2u l=0.13u          $ series pair into four row gates
xout0_na out0 high vss vss sg13_lv_nmos w=0.4u l=0.13u          $ single device pulls down
xout0_nb out0 low vss vss sg13_lv_nmos w=0.4u l=0.13u           $ single device pulls down

xout1_pa mid1 high vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ series pair into four row gates
xout1_pb out1 low_n mid1 vdd sg13_lv_pmos w=1.2u l=0.13u        $ series pair into four row gates
xout1_na out1 high vss vss sg13_lv_nmos w=0.4u l=0.13u          $ single device pulls down
xout1_nb out1 low_n vss vss sg13_lv_nmos w=0.4u l=0.13u         $ single device pulls down

xout2_pa mid2 high_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ series pair into four row gates
xout2_pb out2 low mid2 vdd sg13_lv_pmos w=1.2u l=0.13u          $ series pair into four row gates
xout2_na out2 high_n vss vss sg13_lv_nmos w=0.4u l=0.13u        $ single device pulls down
xout2_nb out2 low vss vss sg13_lv_nmos w=0.4u l=0.13u           $ single device pulls down

xout3_pa mid3 high_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u        $ series pair into four row gates
xout3_pb out3 low_n mid3 vdd sg13_lv_pmos w=1.2u l=0.13u        $ series pair into four row gates
xout3_na out3 high_n vss vss sg13_lv_nmos w=0.4u l=0.13u        $ single device pulls down
xout3_nb out3 low_n vss vss sg13_lv_nmos w=0.4u l=0.13u         $ single device pulls down
.ends

* ROW GROUP
* The four rows of a high line share the WLEN and high devices of their
* pull-down stack, so WLEN drives four NMOS gates instead of sixteen. The
* shared node is left near VDD when WLEN falls, so an address change in the
* low phase only shares a little charge onto wl_n while the WLEN PMOS holds it.
.subckt row_decoder_group high low0 low1 low2 low3 wlen wl0 wl1 wl2 wl3 vdd vss
xshare_ne shared wlen foot vss sg13_lv_nmos w=3u l=0.13u        $ one row's current, shared by four rows
xshare_nh foot high vss vss sg13_lv_nmos w=6u l=0.13u           $ static gate, wide at no energy cost

xrow0 low0 high wlen shared wl0 vdd vss row_decoder_row
xrow1 low1 high wlen shared wl1 vdd vss row_decoder_row
xrow2 low2 high wlen shared wl2 vdd vss row_decoder_row
xrow3 low3 high wlen shared wl3 vdd vss row_decoder_row
.ends

* ROW GATE AND WORDLINE DRIVER
.subckt row_decoder_row low high wlen shared wl vdd vss
xgate_pl wl_n low vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ address changes only in the low phase
xgate_ph wl_n high vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ address changes only in the low phase
xgate_pe wl_n wlen vdd vdd sg13_lv_pmos w=2.5u l=0.13u          $ sets the wordline fall after SAE_INT
xgate_nl wl_n low shared vss sg13_lv_nmos w=3u l=0.13u          $ stack of three, small shared node

xdrive_p wl wl_n vdd vdd sg13_lv_pmos w=4u l=0.13u              $ 15 fF wordline under 2 ns at ss_cold
xdrive_n wl wl_n vss vss sg13_lv_nmos w=4u l=0.13u              $ ends the bitline split soon after SAE_INT
.ends

.subckt row_decoder a5 a4 a3 a2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* PREDECODE
xlow a3 a2 low0 low1 low2 low3 vdd vss row_decoder_predecode
xhigh a5 a4 high0 high1 high2 high3 vdd vss row_decoder_predecode

* ROWS
xgroup0 high0 low0 low1 low2 low3 wlen wl0 wl1 wl2 wl3 vdd vss row_decoder_group
xgroup1 high1 low0 low1 low2 low3 wlen wl4 wl5 wl6 wl7 vdd vss row_decoder_group
xgroup2 high2 low0 low1 low2 low3 wlen wl8 wl9 wl10 wl11 vdd vss row_decoder_group
xgroup3 high3 low0 low1 low2 low3 wlen wl12 wl13 wl14 wl15 vdd vss row_decoder_group
.ends
