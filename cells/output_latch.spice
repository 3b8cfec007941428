.subckt output_latch outp outn q vdd vss

* ISOLATION INVERTERS
* Identical on both sides, so each amplifier output sees the same load at
* every reset whatever Q holds.
xipp outp_b outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; flips the latch within 5 ns at ss_cold
xipn outp_b outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xinp outn_b outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn outn_b outn vss vss sg13_lv_nmos w=0.3u l=0.13u

* NOR SR LATCH
* The amplifier resets both outputs high, which the inverters turn into 0,0:
* the hold state of a NOR latch. A NAND latch here would force both of its
* outputs high at every reset and lose Q. outn_b rising (outn fell, inp won)
* sets q_b low and so Q high.
xn1a q_b outn_b vss vss sg13_lv_nmos w=0.6u l=0.13u  ; pulls q_b down against the PMOS stack at ss_cold
xn1b q_b q_i vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1a q_b1 outn_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; series pair, strong enough to flip at ss_cold
xp1b q_b q_i q_b1 vdd sg13_lv_pmos w=2u l=0.13u
xn2a q_i outp_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xn2b q_i q_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2a q_i1 outp_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2b q_i q_b q_i1 vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT DRIVER
* Q is NOR(q_b, outp_b) rather than the inverse of q_b, so a read of 0 pulls
* Q down straight from outp_b and does not wait for the latch to flip. In the
* hold state outp_b is 0 and Q is the inverse of q_b. The dummy on the other
* side keeps q_b, q_i, outp_b and outn_b equally loaded.
xopa q1 outp_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; series pair, drives a kit cell input and the pin route
xopb q q_b q1 vdd sg13_lv_pmos w=2.4u l=0.13u
xonb q q_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xona q outp_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xdpa qd1 outn_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; dummy, matches the output driver
xdpb qd q_i qd1 vdd sg13_lv_pmos w=2.4u l=0.13u
xdnb qd q_i vss vss sg13_lv_nmos w=0.6u l=0.13u
xdna qd outn_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends
