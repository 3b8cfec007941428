.param sa_win=4u
.param sa_lin=1u
.param sa_alpha=2
