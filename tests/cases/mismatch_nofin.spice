.subckt eislock_cp a b vdd vss
Nfirst a b vss vss nmos_lvt nfin=4
Nsecond b a vdd vdd pmos_lvt
.ends eislock_cp
