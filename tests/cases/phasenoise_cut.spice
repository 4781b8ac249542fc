.subckt eislock_vco vctrl vco vdd vss
Nvin mirror_gate vctrl vss
.ends eislock_vco
