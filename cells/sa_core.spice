.subckt sa_core inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 outp0
+ outn0 outp1 outn1 outp2 outn2 outp3 outn3 sae_int trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 tm_b tm_n vdd vss

* AMPLIFIERS
* Instance order is the placement order of the drawn core: each amplifier
* is split into halves placed A B C D D C B A, so the four share one centroid.
* Dummies at both ends keep the outer input devices' surroundings equal.
xdum_left vss vss vss vss sg13_lv_nmos w={sa_win} l={sa_lin}   ; end dummy, matches the input device
xamp0 inp0 inn0 tp0 tn0 outp0 outn0 sae_int trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 tm_b tm_n vdd vss sense_amp
xamp1 inp1 inn1 tp1 tn1 outp1 outn1 sae_int trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 tm_b tm_n vdd vss sense_amp
xamp2 inp2 inn2 tp2 tn2 outp2 outn2 sae_int trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 tm_b tm_n vdd vss sense_amp
xamp3 inp3 inn3 tp3 tn3 outp3 outn3 sae_int trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 tm_b tm_n vdd vss sense_amp
xdum_right vss vss vss vss sg13_lv_nmos w={sa_win} l={sa_lin}  ; end dummy
.ends
