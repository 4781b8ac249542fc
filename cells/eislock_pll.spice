.subckt eislock_pll ref band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 nsel1 nsel0 hold preset
+ vpreset_sel1 vpreset_sel0 bypass en clkout fb vdd vss

* BIAS
Xbias en vpreset_sel1 vpreset_sel0 iu vbn_boost vbp_boost vpreset vdd vss eislock_bias

* DETECTOR AND PUMP
Xpfd ref fb hold up upb dn dnb vdd vss eislock_pfd
Xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 iu vbn_boost vbp_boost vctrl vdd vss eislock_cp

* FILTER
Xlf vctrl preset vpreset vdd vss eislock_lf

* OSCILLATOR
Xvco vctrl band3 band2 band1 band0 vco vdd vss eislock_vco

* FEEDBACK DIVIDERS
Xdiv2 vco half halfb vdd vss eislock_div2
Xdiv58 half nsel1 nsel0 fb vdd vss eislock_div58

* OUTPUT
Xbuf vco ref bypass clkout vdd vss eislock_buf
.ends eislock_pll
