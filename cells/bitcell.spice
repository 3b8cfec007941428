.subckt bitcell bl blb wl vdd vss

* Lengths above minimum are used on the NMOS because the halo implants of this process give
* 0.26u devices a lower threshold than 0.13u ones, which matters most at ss and 0.55 V.

* STORAGE LATCH
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u      $ weak so the access device wins a write at sf
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak so the access device wins a write at sf
xpd_q q qb vss vss sg13_lv_nmos w=0.4u l=0.26u      $ about twice the access current, read stability at fs
xpd_qb qb q vss vss sg13_lv_nmos w=0.4u l=0.26u     $ about twice the access current, read stability at fs

* ACCESS
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.26u      $ 1 uA read current at ss
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.26u   $ 1 uA read current at ss

* WIRE SHARE
cbl bl vss {0.5f*wire}     $ 2.5 um of Metal2
cblb blb vss {0.5f*wire}   $ 2.5 um of Metal2
cwl wl vss {0.5f*wire}     $ 2.5 um of Metal1 and poly

.ends
