.subckt other a b
Rother a b 1k
.ends other
.subckt eislock_vco vctrl band0 vco vdd vss
Nvin mirror_gate vctrl degen vss nmos_lvt nfin=50    $ converter
Rdegen degen vss {450*rscale}
Npref mirror_gate mirror_gate vdd vdd pmos_lvt nfin=8
Npout ring_feed mirror_gate vdd vdd pmos_lvt
+ nfin=64
Nringp1 ring2 ring1 ring_feed vdd pmos_lvt nfin=24
Nringn1 ring2 ring1 vss vss nmos_lvt nfin=24
Nringp2 ring3 ring2 ring_feed vdd pmos_lvt nfin=24
Nringn2 ring3 ring2 vss vss nmos_lvt nfin=24
Nringp3 ring1 ring3 ring_feed vdd pmos_lvt nfin=24
Nringn3 ring1 ring3 vss vss nmos_lvt nfin=24
Cbank ring1 bank {98f*cscale}
Nsw bank band0 vss vss nmos_lvt nfin=8
Ccouple ring1 vco 5f
Cw_ring_feed ring_feed vss {cwire}
.ends eislock_vco
