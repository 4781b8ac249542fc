.subckt eislock_div2 in out outb vdd vss
* TSPC DIVIDE BY TWO
* Three clocked stages toggle state on every rising edge of in. The sample stage is ratioed.
* Its only pull-up is the clocked pmos, so while in is low and state is high the node rests
* at 0.09 to 0.12 V with a small static current. That saves the data pmos and keeps the clock load
* at six fins. The node reaches 0 V as soon as in rises, before the evaluate stage needs it.

* SAMPLE STAGE
Nmp_sample sample in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample sample state vss vss nmos_lvt nfin=2 $ twice the pull-up for a low of about 0.1 V

* EVALUATE STAGE
Nmp_evaluate evaluate in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate evaluate sample evaluate_stack vss nmos_lvt nfin=2 $ two-stack discharge within half a cycle
Nmn_evaluate_clock evaluate_stack in vss vss nmos_lvt nfin=2 $ footer, matches the stack

* STATE STAGE
Nmp_state state evaluate vdd vdd pmos_lvt nfin=2 $ drives feedback and output inverter
Nmn_state_clock state in state_stack vss nmos_lvt nfin=2 $ two-stack pull-down, as strong as the pull-up
Nmn_state state_stack evaluate vss vss nmos_lvt nfin=2 $ same as its stack partner

* OUTPUTS
Nmp_out out state vdd vdd pmos_lvt nfin=3 $ drives about 1 fF of divider clock
Nmn_out out state vss vss nmos_lvt nfin=3 $ symmetric edges into the counter
Nmp_outb outb out vdd vdd pmos_lvt nfin=1 $ complement for light loads only
Nmn_outb outb out vss vss nmos_lvt nfin=1 $ complement for light loads only

* WIRE LOAD
Cw_sample sample vss {cwire}
Cw_evaluate evaluate vss {cwire}
Cw_evaluate_stack evaluate_stack vss {cwire}
Cw_state state vss {cwire}
Cw_state_stack state_stack vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
.ends eislock_div2
