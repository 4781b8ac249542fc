.subckt eislock_cp a b vdd vss
Nfirst a b vss vss nmos_lvt nfin=four
.ends eislock_cp
