.subckt eislock_lf in preset vpreset vdd vss
* LOOP FILTER
R1 in zero_node {1.9k*rscale}
C1 zero_node vss {45p*cscale}
C2 in vss {1.3p*cscale}
* PRESET INVERTER
* 16 fins, drives 920 fins of switch gate
Npreset_inv_p preset_b preset vdd vdd pmos_lvt nfin=16
* 8 fins, drives 920 fins of switch gate
Npreset_inv_n preset_b preset vss vss nmos_lvt nfin=8
* PRESET SWITCH TO C1
* Two transmission gates in series. When open, the middle node is held at in, which equals
* zero_node at DC, so the inner gate sees almost no drain-source voltage. The outer gate
* carries the full vpreset to vctrl difference when open, so it is kept smaller than the
* inner one: its p-channel device sets most of the leakage at 125 C.
* 240 fins, carries the lower levels
Nzero_outer_n vpreset preset zero_mid vss nmos_lvt nfin=240
* 280 fins, carries the upper levels, where the n-channel device is weak at ss
Nzero_outer_p vpreset preset_b zero_mid vdd pmos_lvt nfin=280
* 320 fins, low resistance without open-switch leakage
Nzero_inner_n zero_mid preset zero_node vss nmos_lvt nfin=320
* 640 fins, low resistance without open-switch leakage
Nzero_inner_p zero_mid preset_b zero_node vdd pmos_lvt nfin=640
* 2 fins, carries leakage only
Nzero_hold zero_mid preset_b in vss nmos_lvt nfin=2
* PRESET SWITCH TO C2
* C2 is small, so n-channel devices alone are fast enough.
* 48 fins, a few kilohm at the upper level
Nin_outer vpreset preset in_mid vss nmos_lvt nfin=48
* 48 fins, same as the outer device
Nin_inner in_mid preset in vss nmos_lvt nfin=48
* 1 fin, carries leakage only
Nin_hold in_mid preset_b zero_node vss nmos_lvt nfin=1
* WIRE LOADS
Cw_zero_node zero_node vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_zero_mid zero_mid vss {cwire}
Cw_in_mid in_mid vss {cwire}
.ends eislock_lf
