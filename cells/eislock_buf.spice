.subckt eislock_buf vco ref bypass out vdd vss

* SELECT
* 1 fin, static select
Nmp_select select_b bypass vdd vdd pmos_lvt nfin=1
* 1 fin, static select
Nmn_select select_b bypass vss vss nmos_lvt nfin=1

* The oscillator sees only this pass gate and the first inverter, so both stay
* at a few fins to keep the ring's load under 1 fF.
* 3 fins, passes the 6.4 GHz edge with little loss
Nmn_pass_vco vco select_b mux vss nmos_lvt nfin=3
* 3 fins, pairs with the nmos pass device
Nmp_pass_vco vco bypass mux vdd pmos_lvt nfin=3
* 2 fins, 400 MHz reference path
Nmn_pass_ref ref bypass mux vss nmos_lvt nfin=2
* 2 fins, pairs with the nmos pass device
Nmp_pass_ref ref select_b mux vdd pmos_lvt nfin=2

* TAPERED CHAIN
* 3 fins, first stage on the oscillator
Nmp_stage1 stage1 mux vdd vdd pmos_lvt nfin=3
* 3 fins, first stage on the oscillator
Nmn_stage1 stage1 mux vss vss nmos_lvt nfin=3
* 7 fins, taper of about 2.3
Nmp_stage2 stage2 stage1 vdd vdd pmos_lvt nfin=7
* 7 fins, taper of about 2.3
Nmn_stage2 stage2 stage1 vss vss nmos_lvt nfin=7
* 16 fins, taper of about 2.3
Nmp_stage3 stage3 stage2 vdd vdd pmos_lvt nfin=16
* 16 fins, taper of about 2.3
Nmn_stage3 stage3 stage2 vss vss nmos_lvt nfin=16
* 36 fins, spine wire and the 216-fin repeater input at ss
Nmp_out out stage3 vdd vdd pmos_lvt nfin=36
* 36 fins, spine wire and the 216-fin repeater input at ss
Nmn_out out stage3 vss vss nmos_lvt nfin=36

* WIRE LOAD
Cw_select_b select_b vss {cwire}
Cw_mux mux vss {cwire}
Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}
Cw_out out vss {cwire}
.ends eislock_buf
