.subckt precharge bl blb pre_n vpre vdd
xpre_bl bl pre_n vpre vdd sg13_lv_pmos w=0.6u l=0.18u    $ restores a bitline from 0 V in about 40 ns at ss
xpre_blb blb pre_n vpre vdd sg13_lv_pmos w=0.6u l=0.18u  $ restores a bitline from 0 V in about 40 ns at ss
xeq bl pre_n blb vdd sg13_lv_pmos w=0.3u l=0.18u         $ pair match to 1 mV, conducts only near VPRE
.ends
