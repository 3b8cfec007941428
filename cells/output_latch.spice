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
xn1a q_b outn_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1b q_b q_i vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1a q_b1 outn_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; series pair, strong enough to flip at ss_cold
xp1b q_b q_i q_b1 vdd sg13_lv_pmos w=2u l=0.13u
xn2a q_i outp_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2b q_i q_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2a q_i1 outp_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2b q_i q_b q_i1 vdd sg13_lv_pmos w=2u l=0.13u

* OUTPUT DRIVER
xop q q_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u   ; drives a kit cell input and the pin route
xon q q_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xdp qd q_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; dummy load, keeps q_i and q_b balanced
xdn qd q_i vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends
