.subckt eislock_lf in preset vpreset vdd vss
* LOOP FILTER
R1 in zero_node {475*rscale}
C1 zero_node vss {180p*cscale}
C2 in vss {5.2p*cscale}
* PRESET INVERTER
* 64 fins, drives 3680 fins of switch gate
Npreset_inv_p preset_b preset vdd vdd pmos_lvt nfin=64
* 32 fins, drives 3680 fins of switch gate
Npreset_inv_n preset_b preset vss vss nmos_lvt nfin=32
* PRESET SWITCH TO C1
* Two transmission gates in series. When open, the middle node is held at in, which equals
* zero_node at DC, so the inner gate sees almost no drain-source voltage. The outer gate
* carries the full vpreset to vctrl difference when open, so it is kept smaller than the
* inner one: its p-channel device sets most of the leakage at 125 C.
* 960 fins, carries the lower levels
Nzero_outer_n vpreset preset zero_mid vss nmos_lvt nfin=960
* 1120 fins, carries the upper levels, where the n-channel device is weak at ss
Nzero_outer_p vpreset preset_b zero_mid vdd pmos_lvt nfin=1120
* 1280 fins, low resistance without open-switch leakage
Nzero_inner_n zero_mid preset zero_node vss nmos_lvt nfin=1280
* 2560 fins, low resistance without open-switch leakage
Nzero_inner_p zero_mid preset_b zero_node vdd pmos_lvt nfin=2560
* 2 fins, carries leakage only
Nzero_hold zero_mid preset_b in vss nmos_lvt nfin=2
* PRESET SWITCH TO C2
* C2 is small, so n-channel devices alone are fast enough.
* 192 fins, under a kilohm at the upper level
Nin_outer vpreset preset in_mid vss nmos_lvt nfin=192
* 192 fins, same as the outer device
Nin_inner in_mid preset in vss nmos_lvt nfin=192
* 1 fin, carries leakage only
Nin_hold in_mid preset_b zero_node vss nmos_lvt nfin=1
* WIRE LOADS
Cw_zero_node zero_node vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_zero_mid zero_mid vss {cwire}
Cw_in_mid in_mid vss {cwire}
.ends eislock_lf
