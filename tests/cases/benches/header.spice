* tt
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.temp 25
.param vdd=0.6
.param wire=1.0
