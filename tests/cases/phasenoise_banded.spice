.subckt eislock_vco vctrl band0 vco vdd vss
Nin amp vctrl vss vss nmos_lvt nfin=50
Npout ring_feed amp vdd vdd pmos_lvt nfin=64
Rbranch amp branch 10k
Nbranch branch bandn vss vss nmos_lvt nfin=8
Ninvp bandn band0 vdd vdd pmos_lvt nfin=2
Ninvn bandn band0 vss vss nmos_lvt nfin=2
Nringp1 ring2 ring1 ring_feed vdd pmos_lvt nfin=24
Nringn1 ring2 ring1 vss vss nmos_lvt nfin=24
Cbank ring1 bank {98f*cscale}
Nsw bank band0 vss vss nmos_lvt nfin=8
Ccouple ring1 vco 5f
.ends eislock_vco
