.subckt write_driver sap san d wden vdd vss

* DATA INVERTER
xp_dn d_n d vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ static during a write, minimum size
xn_dn d_n d vss vss sg13_lv_nmos w=0.15u l=0.13u   $ static during a write, minimum size

* PULL-DOWN STACKS
* The enable device is placed on the common node to keep the inner stack node from sharing charge
* with sap or san during a read.
xen_san san wden pull_san vss sg13_lv_nmos w=0.8u l=0.18u   $ pulls common node and bitline to 0 V in a few ns at ss
xd_san pull_san d vss vss sg13_lv_nmos w=0.8u l=0.18u       $ matches the enable device
xen_sap sap wden pull_sap vss sg13_lv_nmos w=0.8u l=0.18u   $ pulls common node and bitline to 0 V in a few ns at ss
xd_sap pull_sap d_n vss vss sg13_lv_nmos w=0.8u l=0.18u     $ matches the enable device

.ends
