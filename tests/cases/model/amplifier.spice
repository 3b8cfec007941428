.subckt sense_amp inp inn outp outn sae_int vdd vss
xtail tail sae_int vss vss sg13_lv_nmos w={sa_win/sa_alpha} l=0.26u  ; tail
xinp xp inp tail vss sg13_lv_nmos w={sa_win} l={sa_lin}
xinn xn inn tail vss sg13_lv_nmos w={sa_win} l={sa_lin}
xlpp outn outp vdd vdd sg13_lv_pmos w=1u l=1u
+ ng=1
.ends
