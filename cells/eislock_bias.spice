.subckt eislock_bias en vpreset_sel1 vpreset_sel0 iu_out vbn_boost vbp_boost vpreset vdd vss
* SUPPLY DIVIDER
* Taps at 0.86, 0.38 and 0.14 of the supply. The 0.38 tap sits about 1 mV low to take
* out the enable switch drop and the buffer's own offset. With en low the common node
* floats, every tap rises to vdd and every branch of the block is off.
Rdiv_top vdd tap86 {24.5k*rscale}
Rdiv_86 tap86 tap38 {84.238k*rscale}
Rdiv_38 tap38 tap14 {41.762k*rscale}
Rdiv_14 tap14 common {24.5k*rscale}
* 256 fins, about 0.6 mV at 40 uA
Nenable common en vss vss nmos_lvt nfin=256
Cref tap38 vss {0.05p*cscale}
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
* The amplifier holds iu_set at 0.38 vdd across Rbias, so Iu is 0.38 vdd / 266k, the same
* as 0.28 vdd / 196k. Rset_top lifts the set drain to 0.5 vdd, the middle of the pump's
* input range. The second stage sets the copy gate and keeps the first stage output
* clear of both its tail and its diode, so the first stage stays saturated at ss.
Rut iu_tail common {80k*rscale}
* 128 fins, about 1 uA each side
Niu_ref iu_diode tap38 iu_tail vss nmos_lvt nfin=128
* 128 fins, matches the reference input
Niu_sense iu_first iu_set iu_tail vss nmos_lvt nfin=128
Rdiode_source vdd diode_source {25k*rscale}
* 64 fins, 25 mV of degeneration
Niu_diode iu_diode iu_diode diode_source vdd pmos_lvt nfin=64
Rmirror_source vdd mirror_source {25k*rscale}
* 64 fins, matches the diode
Niu_mirror iu_first iu_diode mirror_source vdd pmos_lvt nfin=64
Rdrive_source vdd drive_source {25k*rscale}
* 64 fins, same density and degeneration as the mirror
Niu_drive iu_gate iu_first drive_source vdd pmos_lvt nfin=64
Rdrive_load iu_gate common {400k*rscale}
* Miller capacitor with a nulling resistor near 1/gm of the driver. Without the resistor
* the capacitor's feed-forward path puts a right-half-plane zero inside the loop band.
Ciu_comp iu_gate iu_comp {0.3p*cscale}
Riu_zero iu_comp iu_first {60k*rscale}
* COPIES
* The copy into iu_out matches the set leg through 0.1 V of source degeneration, and each
* leg is a stack of three devices for output resistance.
Rset_source vdd set_source {100k*rscale}
* 128 fins, source end of the set stack
Niu_set set_mid iu_gate set_source vdd pmos_lvt nfin=128
* 128 fins, middle of the set stack
Niu_set_middle set_upper iu_gate set_mid vdd pmos_lvt nfin=128
* 128 fins, drain end of the set stack
Niu_set_drain set_drain iu_gate set_upper vdd pmos_lvt nfin=128
Rset_top set_drain iu_set {84k*rscale}
Rbias iu_set common {266k*rscale}
Rout_source vdd out_source {100k*rscale}
* 128 fins, matches the set stack
Niu_out out_mid iu_gate out_source vdd pmos_lvt nfin=128
* 128 fins, matches the set stack
Niu_out_middle out_upper iu_gate out_mid vdd pmos_lvt nfin=128
* 128 fins, matches the set stack
Niu_out_drain iu_out iu_gate out_upper vdd pmos_lvt nfin=128
* PRESET BUFFER
* Two stages around the 0.38 vdd tap, gain 1, 1.32 or 1.61. The pull-up gate follows the
* first stage through Cbat and takes its quiescent level from the bias diode through
* Rfloat, so both output devices push on a step while the pull-up idles at 150 to 250 uA.
* The output stage settles the filter's 185 pF to 1 mV within 33 ns at ss. Rfloat and Cbat
* hold the pull-up's drive through a preset step, yet bring the level within 1 mV of its
* final value about 1 us after a supply ramp at tt.
Rpt pre_tail vdd {13k*rscale}
* 128 fins, about 10 uA each side
Npre_ref pre_first tap38 pre_tail vdd pmos_lvt nfin=128
* 128 fins, matches the reference input
Npre_sense pre_mirror pre_fb pre_tail vdd pmos_lvt nfin=128
Rpre_diode_source pre_diode_source common {5k*rscale}
* 96 fins, 50 mV of degeneration, the driver's density
Npre_diode pre_mirror pre_mirror pre_diode_source vss nmos_lvt nfin=96
Rpre_mirror_source pre_mirror_source common {5k*rscale}
* 96 fins, matches the diode
Npre_mirror pre_first pre_mirror pre_mirror_source vss nmos_lvt nfin=96
* 288 fins, its gate sits at the mirror level at the quiescent current
Npre_drive vpreset pre_first vss vss nmos_lvt nfin=288
* 600 fins, pull-up
Npre_load vpreset pre_pgate vdd vdd pmos_lvt nfin=600
Cbat pre_first pre_pgate {0.5p*cscale}
Rfloat pre_pgate pre_bias {500k*rscale}
* 8 fins, sets the pull-up quiescent current
Npre_bias pre_bias pre_bias vdd vdd pmos_lvt nfin=8
Rpre_bias pre_bias common {225k*rscale}
Rzero pre_first pre_comp {1k*rscale}
Ccomp pre_comp vpreset {0.05p*cscale}
* LEVEL SELECT
* Rsel1 and Rsel0 are short by the on resistance of their switches. Off-switch leakage
* at 125 C raises the low level, so the switches stay small.
Rfb vpreset pre_fb {25k*rscale}
Rsel1 pre_fb sel_node1 {40.314k*rscale}
Rsel0 sel_node1 sel_node0 {37.52k*rscale}
* 8 fins, about 800 ohm on
Nsel1 sel_node1 vpreset_sel1 vss vss nmos_lvt nfin=8
* 8 fins, about 800 ohm on
Nsel0 sel_node0 vpreset_sel0 vss vss nmos_lvt nfin=8
* WIRE LOADS
Cw_tap86 tap86 vss {cwire}
Cw_tap38 tap38 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_common common vss {cwire}
Cw_vbn_boost vbn_boost vss {cwire}
Cw_vbp_boost vbp_boost vss {cwire}
Cw_iu_tail iu_tail vss {cwire}
Cw_iu_diode iu_diode vss {cwire}
Cw_iu_first iu_first vss {cwire}
Cw_iu_comp iu_comp vss {cwire}
Cw_drive_source drive_source vss {cwire}
Cw_diode_source diode_source vss {cwire}
Cw_mirror_source mirror_source vss {cwire}
Cw_iu_gate iu_gate vss {cwire}
Cw_set_source set_source vss {cwire}
Cw_set_mid set_mid vss {cwire}
Cw_set_upper set_upper vss {cwire}
Cw_out_source out_source vss {cwire}
Cw_out_mid out_mid vss {cwire}
Cw_out_upper out_upper vss {cwire}
Cw_iu_set iu_set vss {cwire}
Cw_set_drain set_drain vss {cwire}
Cw_iu_out iu_out vss {cwire}
Cw_pre_tail pre_tail vss {cwire}
Cw_pre_first pre_first vss {cwire}
Cw_pre_mirror pre_mirror vss {cwire}
Cw_pre_diode_source pre_diode_source vss {cwire}
Cw_pre_mirror_source pre_mirror_source vss {cwire}
Cw_pre_pgate pre_pgate vss {cwire}
Cw_pre_bias pre_bias vss {cwire}
Cw_pre_comp pre_comp vss {cwire}
Cw_pre_fb pre_fb vss {cwire}
Cw_sel_node1 sel_node1 vss {cwire}
Cw_sel_node0 sel_node0 vss {cwire}
Cw_vpreset vpreset vss {cwire}
.ends eislock_bias
