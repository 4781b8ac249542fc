.subckt eislock_pfd ref fb hold up upb dn dnb vdd vss

* UP FLOP
* With a clock low, reset or hold pulls the arm node against its 1-fin pull-up.
* The ratio keeps the state stage off, at the cost of a small static current in hold.
* 1 fin, only arms the node between edges
Nmp_up_clk up_arm ref vdd vdd pmos_lvt nfin=1
* 3 fins, outruns the arm device if reset comes with ref low
Nmn_up_rst up_arm reset vss vss nmos_lvt nfin=3
* 1 fin, static hold needs no speed
Nmn_up_hold up_arm hold vss vss nmos_lvt nfin=1
* The up pair drives 112 fins of p-channel steering gate and the down pair 80 of n-channel,
* so this flop and its state inverter are stronger than the down side's. Sized until both
* pairs cross within 0.3 ps of each other at tt, ss and ff.
* 12 fins, sets the state fall at reset
Nmp_up_eval up_stateb up_arm vdd vdd pmos_lvt nfin=12
* 10 fins, ref edge to state in one stack
Nmn_up_clk up_stateb ref up_foot vss nmos_lvt nfin=10
* 10 fins, matches the clocked device
Nmn_up_eval up_foot up_arm vss vss nmos_lvt nfin=10
* 24 fins, drives the pass gate, the inverter and the reset gate
Nmp_up_inv up_state up_stateb vdd vdd pmos_lvt nfin=24
* 24 fins, same load as the pull-up
Nmn_up_inv up_state up_stateb vss vss nmos_lvt nfin=24

* DOWN FLOP
* 1 fin, only arms the node between edges
Nmp_dn_clk dn_arm fb vdd vdd pmos_lvt nfin=1
* 3 fins, outruns the arm device if reset comes with fb low
Nmn_dn_rst dn_arm reset vss vss nmos_lvt nfin=3
* 1 fin, static hold needs no speed
Nmn_dn_hold dn_arm hold vss vss nmos_lvt nfin=1
* 8 fins, sets the state fall at reset
Nmp_dn_eval dn_stateb dn_arm vdd vdd pmos_lvt nfin=8
* 8 fins, fb edge to state in one stack
Nmn_dn_clk dn_stateb fb dn_foot vss nmos_lvt nfin=8
* 8 fins, matches the clocked device
Nmn_dn_eval dn_foot dn_arm vss vss nmos_lvt nfin=8
* 16 fins, drives the pass gate, the inverter and the reset gate
Nmp_dn_inv dn_state dn_stateb vdd vdd pmos_lvt nfin=16
* 16 fins, same load as the pull-up
Nmn_dn_inv dn_state dn_stateb vss vss nmos_lvt nfin=16

* OUTPUT PAIRS
* The true output goes through an always-on pass gate so that it carries the
* same delay as the inverter making the complement. The pair then crosses together.
* 16 fins, pass delay equal to the inverter at the steering load
Nmn_up_pass up_state vdd up vss nmos_lvt nfin=16
* 16 fins, pairs with the nmos pass device
Nmp_up_pass up_state vss up vdd pmos_lvt nfin=16
* 32 fins, 112 fins of steering gate
Nmp_upb upb up_state vdd vdd pmos_lvt nfin=32
* 32 fins, 112 fins of steering gate
Nmn_upb upb up_state vss vss nmos_lvt nfin=32
* 16 fins, pass delay equal to the inverter at the steering load
Nmn_dn_pass dn_state vdd dn vss nmos_lvt nfin=16
* 16 fins, pairs with the nmos pass device
Nmp_dn_pass dn_state vss dn vdd pmos_lvt nfin=16
* 32 fins, 80 fins of steering gate
Nmp_dnb dnb dn_state vdd vdd pmos_lvt nfin=32
* 32 fins, 80 fins of steering gate
Nmn_dnb dnb dn_state vss vss nmos_lvt nfin=32

* RESET PATH
* The pump's sources never switch off, so the reset pulse only has to let the steering
* pairs swing fully. A NAND and an inverter with no added load keep it short, because
* the offset from up and down current mismatch grows with the pulse.
* 1 fin, light load on the state nodes
Nmp_reset_up reset_b up_state vdd vdd pmos_lvt nfin=1
* 1 fin, light load on the state nodes
Nmp_reset_dn reset_b dn_state vdd vdd pmos_lvt nfin=1
* 2 fins, two in series
Nmn_reset_up reset_b up_state reset_stack vss nmos_lvt nfin=2
* 2 fins, two in series
Nmn_reset_dn reset_stack dn_state vss vss nmos_lvt nfin=2
* 3 fins, drives both reset devices
Nmp_reset reset reset_b vdd vdd pmos_lvt nfin=3
* 3 fins, same as the pull-up
Nmn_reset reset reset_b vss vss nmos_lvt nfin=3

* WIRE LOAD
Cw_up_arm up_arm vss {cwire}
Cw_up_stateb up_stateb vss {cwire}
Cw_up_foot up_foot vss {cwire}
Cw_up_state up_state vss {cwire}
Cw_dn_arm dn_arm vss {cwire}
Cw_dn_stateb dn_stateb vss {cwire}
Cw_dn_foot dn_foot vss {cwire}
Cw_dn_state dn_state vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_reset_stack reset_stack vss {cwire}
Cw_reset_b reset_b vss {cwire}
Cw_reset reset vss {cwire}
.ends eislock_pfd
