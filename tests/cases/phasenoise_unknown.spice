.subckt eislock_vco vctrl vco vdd vss
Nvin mirror_gate vctrl vss vss nmos_lvt nfin=50
Xinner mirror_gate vco other
.ends eislock_vco
