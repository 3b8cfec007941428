.subckt output_latch outp outn q vdd vss

* ISOLATION INVERTERS
* Identical on both sides, so each amplifier output sees the same load at
* every reset whatever Q holds.
xipp outp_b outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; outp_b is the read-of-0 path to Q, light on the amplifier output
xipn outp_b outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xinp outn_b outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinn outn_b outn vss vss sg13_lv_nmos w=0.3u l=0.13u

* NOR SR LATCH
* The amplifier resets both outputs high, which the inverters turn into 0,0:
* the hold state of a NOR latch. A NAND latch here would force both of its
* outputs high at every reset and lose Q. outn_b rising (outn fell, inp won)
* sets q_b low, which holds Q high once the amplifier resets.
xn1a q_b outn_b vss vss sg13_lv_nmos w=0.6u l=0.13u  ; pulls q_b down against the PMOS stack at ss_cold
xn1b q_b q_i vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1a q_b1 outn_b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; series pair, off the Q path, flips well within SAE high at ss_cold
xp1b q_b q_i q_b1 vdd sg13_lv_pmos w=1u l=0.13u
xn2a q_i outp_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xn2b q_i q_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2a q_i1 outp_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2b q_i q_b q_i1 vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT DRIVER
* Q = NOT(outp_b + q_b*outn). A read of 1 raises Q straight from the
* amplifier's outn, one stage after the decision, while outp_b holds the
* series PMOS on. A read of 0 pulls Q down from outp_b. Neither waits for the
* latch to flip. In the hold state outn is high and outp_b low, so Q is the
* inverse of q_b. The dummy, NOT(outn_b + q_i*outp), gives both amplifier
* outputs, both isolation outputs and both latch nodes the same load.
xopa q1 outp_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; series pair, drives a kit cell input and the pin route
xopb q q_b q1 vdd sg13_lv_pmos w=2.4u l=0.13u
xopc q outn q1 vdd sg13_lv_pmos w=0.6u l=0.13u    ; raises Q in a read of 1, small to spare the amplifier output
xona q outp_b vss vss sg13_lv_nmos w=1.2u l=0.13u  ; pulls Q down in a read of 0
xonb q q_b q0 vss sg13_lv_nmos w=0.6u l=0.13u
xonc q0 outn vss vss sg13_lv_nmos w=0.3u l=0.13u  ; only holds Q low between reads
xdpa qd1 outn_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; dummy, matches the output driver
xdpb qd q_i qd1 vdd sg13_lv_pmos w=2.4u l=0.13u
xdpc qd outp qd1 vdd sg13_lv_pmos w=0.6u l=0.13u
xdna qd outn_b vss vss sg13_lv_nmos w=1.2u l=0.13u
xdnb qd q_i qd0 vss sg13_lv_nmos w=0.6u l=0.13u
xdnc qd0 outp vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
