.subckt sense_amp inp inn tp tn outp outn sae_int trim4 trim3 trim2 trim1 trim0 tm_b tm_n vdd vss

* TAIL AND INPUT PAIR
xtail tail sae_int vss vss sg13_lv_nmos w={sa_win/sa_alpha} l=0.26u  ; narrow so it sets the pair current
xinp xp inp tail vss sg13_lv_nmos w={sa_win} l={sa_lin}             ; 4 um2 for threshold matching
xinn xn inn tail vss sg13_lv_nmos w={sa_win} l={sa_lin}

* LATCH
xlnp outn outp xp vss sg13_lv_nmos w=2u l=0.5u    ; 1 um2, its share is attenuated by DVPRE
xlnn outp outn xn vss sg13_lv_nmos w=2u l=0.5u
xlpp outn outp vdd vdd sg13_lv_pmos w=1u l=1u     ; long so PMOS mismatch stays under 0.5 mV
xlpn outp outn vdd vdd sg13_lv_pmos w=1u l=1u

* RESET
xrop outp sae_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; restores VDD within the CLK-low phase
xron outn sae_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxp xp sae_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxn xn sae_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* FIXED TRIM BANK
* The same MOS-gate unit as the switched caps (L = 1 um, always on), so the
* trim acts as a ratio dC/C rather than an absolute charge.
xfp vss xp vss vss sg13_lv_nmos w=1.2u l=1u     ; about half of the internal node load
xfn vss xn vss vss sg13_lv_nmos w=1.2u l=1u

* SWITCHED TRIM UNITS
* A unit is on with its channel control at VSS and off at VDD. Long L lowers
* the unit's threshold, so it stays inverted over more of the internal node's
* swing at ss_cold. The step still falls to about half of its trim-point
* value at ss_cold and rises to about 1.4 times it at ff_hot. Units that hold it better add enough
* capacitance to slow the decision at ss_cold, see TRIM STEP in the design file.
xcp0 cp0 xp cp0 vss sg13_lv_nmos w=0.18u l=1u   ; one step, 3.5 mV at tt
xcp1 cp1 xp cp1 vss sg13_lv_nmos w=0.36u l=1u
xcp2 cp2 xp cp2 vss sg13_lv_nmos w=0.72u l=1u
xcp3 cp3 xp cp3 vss sg13_lv_nmos w=1.44u l=1u
xcn0 cn0 xn cn0 vss sg13_lv_nmos w=0.18u l=1u
xcn1 cn1 xn cn1 vss sg13_lv_nmos w=0.36u l=1u
xcn2 cn2 xn cn2 vss sg13_lv_nmos w=0.72u l=1u
xcn3 cn3 xn cn3 vss sg13_lv_nmos w=1.44u l=1u

* TRIM DECODE
* Sign 0 loads xn, so a positive code moves the flip point negative and
* cancels a positive offset. Static pins, minimum sizes.
xsip sign_n trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsin sign_n trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp0a cp0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp0b cp0 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp0c cp0 trim0 sp0 vss sg13_lv_nmos w=0.3u l=0.13u
xdp0d sp0 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp1a cp1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp1b cp1 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp1c cp1 trim1 sp1 vss sg13_lv_nmos w=0.3u l=0.13u
xdp1d sp1 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp2a cp2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp2b cp2 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp2c cp2 trim2 sp2 vss sg13_lv_nmos w=0.3u l=0.13u
xdp2d sp2 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp3a cp3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp3b cp3 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdp3c cp3 trim3 sp3 vss sg13_lv_nmos w=0.3u l=0.13u
xdp3d sp3 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn0a cn0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn0b cn0 sign_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn0c cn0 trim0 sn0 vss sg13_lv_nmos w=0.3u l=0.13u
xdn0d sn0 sign_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn1a cn1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn1b cn1 sign_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn1c cn1 trim1 sn1 vss sg13_lv_nmos w=0.3u l=0.13u
xdn1d sn1 sign_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn2a cn2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn2b cn2 sign_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn2c cn2 trim2 sn2 vss sg13_lv_nmos w=0.3u l=0.13u
xdn2d sn2 sign_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn3a cn3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn3b cn3 sign_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdn3c cn3 trim3 sn3 vss sg13_lv_nmos w=0.3u l=0.13u
xdn3d sn3 sign_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* TEST GATES
* Sized as the column mux gates, so the forced differential sees the same
* source impedance and kickback path as a read.
xtpn inp tm_b tp vss sg13_lv_nmos w=0.3u l=0.26u
xtpp inp tm_n tp vdd sg13_lv_pmos w=0.8u l=0.18u
xtnn inn tm_b tn vss sg13_lv_nmos w=0.3u l=0.26u
xtnp inn tm_n tn vdd sg13_lv_pmos w=0.8u l=0.18u
.ends
