* eislock_cp
.subckt eislock_cp a b vdd vss
Nfirst a b vss vss nmos_lvt nfin=4
Rload a vdd 10k
Nsecond b a vdd vdd pmos_lvt nfin=16
Cw_a a vss {cwire}
.ends eislock_cp
* eislock_vco
.subckt eislock_vco a vdd vss
Nring a a vss vss nmos_lvt nfin=2
.ends eislock_vco
* eislock_pfd
.subckt eislock_pfd a vdd vss
Nthird a vdd vss vss nmos_lvt nfin=1
.ends eislock_pfd
