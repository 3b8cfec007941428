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

* ROW GATE AND WORDLINE DRIVER
.subckt row_decoder_row low high wlen wl vdd vss
xgate_pl wl_n low vdd vdd sg13_lv_pmos w=0.3u l=0.13u           $ address changes only in the low phase
xgate_ph wl_n high vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ address changes only in the low phase
xgate_pe wl_n wlen vdd vdd sg13_lv_pmos w=1u l=0.13u            $ sets the wordline fall

* WLEN is placed at the top of the stack because it arrives last. Address
* changes then only move the inner nodes while the gate is held off.
xgate_ne wl_n wlen mid_high vss sg13_lv_nmos w=2.4u l=0.13u     $ stack of three, sharp edge into the driver
xgate_nh mid_high high mid_low vss sg13_lv_nmos w=2.4u l=0.13u  $ stack of three
xgate_nl mid_low low vss vss sg13_lv_nmos w=2.4u l=0.13u        $ stack of three

xdrive_p wl wl_n vdd vdd sg13_lv_pmos w=4u l=0.13u              $ 15 fF wordline under 2 ns at ss_cold
xdrive_n wl wl_n vss vss sg13_lv_nmos w=1u l=0.13u              $ holds idle rows low, fall not timed
.ends

.subckt row_decoder a5 a4 a3 a2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* PREDECODE
xlow a3 a2 low0 low1 low2 low3 vdd vss row_decoder_predecode
xhigh a5 a4 high0 high1 high2 high3 vdd vss row_decoder_predecode

* ROWS
xrow0 low0 high0 wlen wl0 vdd vss row_decoder_row
xrow1 low1 high0 wlen wl1 vdd vss row_decoder_row
xrow2 low2 high0 wlen wl2 vdd vss row_decoder_row
xrow3 low3 high0 wlen wl3 vdd vss row_decoder_row
xrow4 low0 high1 wlen wl4 vdd vss row_decoder_row
xrow5 low1 high1 wlen wl5 vdd vss row_decoder_row
xrow6 low2 high1 wlen wl6 vdd vss row_decoder_row
xrow7 low3 high1 wlen wl7 vdd vss row_decoder_row
xrow8 low0 high2 wlen wl8 vdd vss row_decoder_row
xrow9 low1 high2 wlen wl9 vdd vss row_decoder_row
xrow10 low2 high2 wlen wl10 vdd vss row_decoder_row
xrow11 low3 high2 wlen wl11 vdd vss row_decoder_row
xrow12 low0 high3 wlen wl12 vdd vss row_decoder_row
xrow13 low1 high3 wlen wl13 vdd vss row_decoder_row
xrow14 low2 high3 wlen wl14 vdd vss row_decoder_row
xrow15 low3 high3 wlen wl15 vdd vss row_decoder_row
.ends
