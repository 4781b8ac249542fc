* ss
.param vdd=0.7
