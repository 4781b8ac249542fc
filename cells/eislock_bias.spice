.subckt eislock_bias en vpreset_sel1 vpreset_sel0 iu_out vbn_boost vbp_boost vpreset vdd vss
* SUPPLY DIVIDER
* Taps at 0.86, 0.57, 0.357, 0.28 and 0.14 of the supply. With en low the common node
* floats, every tap rises to vdd and every branch of the block is off.
Rdiv_top vdd tap86 {24.5k*rscale}
Rdiv_86 tap86 tap57 {50.75k*rscale}
Rdiv_57 tap57 tap36 {37.275k*rscale}
Rdiv_36 tap36 tap28 {13.475k*rscale}
Rdiv_28 tap28 tap14 {24.5k*rscale}
Rdiv_14 tap14 common {24.5k*rscale}
* 128 fins, about 1 mV at 30 uA
Nenable common en vss vss nmos_lvt nfin=128
Cref tap36 vss {0.05p*cscale}
Cload_bias tap57 vdd {0.05p*cscale}
* BOOSTER REPLICAS
* Each replica booster runs at 0.14 vdd gate-source, and its drain current is mirrored to
* the pump's booster loads, so the pump's source drains sit at that level at every corner.
* 8 fins, same as the pump boosters
Nrep_p vbn_boost tap86 vdd vdd pmos_lvt nfin=8
* 8 fins, same as the pump loads
Nrep_p_diode vbn_boost vbn_boost vss vss nmos_lvt nfin=8
* 8 fins, same as the pump boosters
Nrep_n vbp_boost tap14 common vss nmos_lvt nfin=8
* 8 fins, same as the pump loads
Nrep_n_diode vbp_boost vbp_boost vdd vdd pmos_lvt nfin=8
* UNIT CURRENT
* The loop holds iu_set at 0.28 vdd, so Iu is 0.28 vdd over Rbias. The 300k source
* resistors make the copy into iu_out insensitive to its drain voltage. With en low the
* drive load pulls iu_gate to vdd and both copies are off.
Rut iu_tail vdd {140k*rscale}
* 2 fins, about 1 uA each side
Niu_ref iu_mirror tap28 iu_tail vdd pmos_lvt nfin=2
* 2 fins, matches the reference input
Niu_sense iu_first iu_set iu_tail vdd pmos_lvt nfin=2
* 2 fins, same density as the driver
Niu_diode iu_mirror iu_mirror common vss nmos_lvt nfin=2
* 2 fins, matches the diode
Niu_mirror iu_first iu_mirror common vss nmos_lvt nfin=2
* 4 fins, gate matches the mirror node
Niu_drive iu_gate iu_first common vss nmos_lvt nfin=4
Rdrive_load vdd iu_gate {250k*rscale}
Ciu_comp iu_gate iu_first {0.2p*cscale}
Rset_source vdd set_source {300k*rscale}
* 4 fins, weak inversion
Niu_set iu_set iu_gate set_source vdd pmos_lvt nfin=4
Rout_source vdd out_source {300k*rscale}
* 4 fins, matches the set device
Niu_out iu_out iu_gate out_source vdd pmos_lvt nfin=4
Rbias iu_set common {196k*rscale}
* PRESET BUFFER
* Two stages, gain 1, 1.4 or 1.8 on the 0.357 vdd tap. The load device sets the upward
* slew into the filter capacitors, the driver sinks for the downward steps.
Rpt pre_tail vdd {10.5k*rscale}
* 8 fins, about 10 uA each side
Npre_ref pre_first tap36 pre_tail vdd pmos_lvt nfin=8
* 8 fins, matches the reference input
Npre_sense pre_mirror pre_fb pre_tail vdd pmos_lvt nfin=8
* 4 fins, same density as the driver
Npre_diode pre_mirror pre_mirror common vss nmos_lvt nfin=4
* 4 fins, matches the diode
Npre_mirror pre_first pre_mirror common vss nmos_lvt nfin=4
* 160 fins, sinks the downward steps
Npre_drive vpreset pre_first vss vss nmos_lvt nfin=160
* 150 fins, about 300 uA pull-up
Npre_load vpreset tap57 vdd vdd pmos_lvt nfin=150
Rzero pre_first pre_comp {1k*rscale}
Ccomp pre_comp vpreset {0.1p*cscale}
* LEVEL SELECT
* Rsel1 is short by the on resistance of its switch. Off-switch leakage at 125 C limits
* how large the network can be.
Rfb vpreset pre_fb {20k*rscale}
Rsel1 pre_fb sel_node1 {24.64k*rscale}
Rsel0 sel_node1 sel_node0 {25k*rscale}
* 16 fins, about 400 ohm on
Nsel1 sel_node1 vpreset_sel1 vss vss nmos_lvt nfin=16
* 16 fins, about 400 ohm on
Nsel0 sel_node0 vpreset_sel0 vss vss nmos_lvt nfin=16
* WIRE LOADS
Cw_tap86 tap86 vss {cwire}
Cw_tap57 tap57 vss {cwire}
Cw_tap36 tap36 vss {cwire}
Cw_tap28 tap28 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_common common vss {cwire}
Cw_vbn_boost vbn_boost vss {cwire}
Cw_vbp_boost vbp_boost vss {cwire}
Cw_iu_tail iu_tail vss {cwire}
Cw_iu_mirror iu_mirror vss {cwire}
Cw_iu_first iu_first vss {cwire}
Cw_iu_gate iu_gate vss {cwire}
Cw_set_source set_source vss {cwire}
Cw_out_source out_source vss {cwire}
Cw_iu_set iu_set vss {cwire}
Cw_iu_out iu_out vss {cwire}
Cw_pre_tail pre_tail vss {cwire}
Cw_pre_first pre_first vss {cwire}
Cw_pre_mirror pre_mirror vss {cwire}
Cw_pre_comp pre_comp vss {cwire}
Cw_pre_fb pre_fb vss {cwire}
Cw_sel_node1 sel_node1 vss {cwire}
Cw_sel_node0 sel_node0 vss {cwire}
Cw_vpreset vpreset vss {cwire}
.ends eislock_bias
