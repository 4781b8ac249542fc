.subckt eislock_div58 in nsel1 nsel0 out vdd vss
* DIVIDE BY 5, 6, 7 OR 8
* Four TSPC bits shift on every rising edge of in (q2 takes q1, q3 takes q2, q4 takes q3).
* Bit 1 takes q1 = (!q2 & !nsel1) | (!q4 & (!q3 | (q1 & nsel0))).
* For nsel 0, 1, 2, 3 this gives one cycle of 5, 6, 7 or 8 states, and each of the other
* states of the 16 enters that cycle within five edges, so the counter needs no reset and has
* no lock-up state. Every stage inverts, so the nets hold bit1b = !q1, bit2 = q2,
* bit3b = !q3 and bit4 = q4, and while in is low sample2 = q1 and sample3 = !q2.
* out = !q4 rises two gate delays after a rising edge of in, at a fixed count.
*
* The sample stages are ratioed. Their only pull-up is the clocked pmos, so a low sample
* node rests at 0.09 to 0.25 V while in is low and reaches 0 V when in rises. One nmos per
* literal keeps the feedback gate of bit 1 at seven devices.
* sample2 and sample3 drive the feedback gate of bit 1. They are valid while in is low,
* which is when bit 1 samples. While in is high the gate inputs of bit 1 move one
* clock-to-output delay after the edge, and sample1 can then only fall, after evaluate1
* has been decided, as in any TSPC stage.
* The four evaluate stages share one footer. Only nodes whose sample is high connect to it,
* and those all discharge in the same phase, so no node is disturbed.

* MODE INVERTER
Nmp_nsel1b nsel1b nsel1 vdd vdd pmos_lvt nfin=1 $ static level, smallest device
Nmn_nsel1b nsel1b nsel1 vss vss nmos_lvt nfin=1 $ static level, smallest device

* BIT 1 SAMPLE STAGE AND FEEDBACK GATE
Nmp_sample1 sample1 in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_short_a sample1 sample3 short_stack vss nmos_lvt nfin=3 $ two-stack beats the pull-up
Nmn_short_b short_stack nsel1b vss vss nmos_lvt nfin=3 $ two-stack beats the pull-up
Nmn_long_a sample1 out long_stack vss nmos_lvt nfin=3 $ shared by both long paths
Nmn_long_b long_stack bit3b vss vss nmos_lvt nfin=3 $ two-stack beats the pull-up
Nmn_long_c long_stack sample2 odd_stack vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_long_d odd_stack nsel0 vss vss nmos_lvt nfin=3 $ three-stack beats the pull-up

* BIT 2 TO 4 SAMPLE STAGES
Nmp_sample2 sample2 in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample2 sample2 bit1b vss vss nmos_lvt nfin=2 $ twice the pull-up for a low of about 0.1 V
Nmp_sample3 sample3 in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample3 sample3 bit2 vss vss nmos_lvt nfin=2 $ twice the pull-up for a low of about 0.1 V
Nmp_sample4 sample4 in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample4 sample4 bit3b vss vss nmos_lvt nfin=2 $ twice the pull-up for a low of about 0.1 V

* EVALUATE STAGES
Nmp_evaluate1 evaluate1 in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate1 evaluate1 sample1 footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate2 evaluate2 in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate2 evaluate2 sample2 footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate3 evaluate3 in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate3 evaluate3 sample3 footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate4 evaluate4 in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate4 evaluate4 sample4 footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmn_footer footer in vss vss nmos_lvt nfin=4 $ up to four nodes discharge at once

* STATE STAGES
Nmp_bit1b bit1b evaluate1 vdd vdd pmos_lvt nfin=1 $ drives one sample gate
Nmn_bit1b_clock bit1b in bit1b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit1b bit1b_stack evaluate1 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit2 bit2 evaluate2 vdd vdd pmos_lvt nfin=1 $ drives one sample gate
Nmn_bit2_clock bit2 in bit2_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit2 bit2_stack evaluate2 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit3b bit3b evaluate3 vdd vdd pmos_lvt nfin=1 $ drives a sample and a feedback gate
Nmn_bit3b_clock bit3b in bit3b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit3b bit3b_stack evaluate3 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit4 bit4 evaluate4 vdd vdd pmos_lvt nfin=2 $ drives the output inverter
Nmn_bit4_clock bit4 in bit4_stack vss nmos_lvt nfin=2 $ sets the timing of the output edge
Nmn_bit4 bit4_stack evaluate4 vss vss nmos_lvt nfin=2 $ sets the timing of the output edge

* OUTPUT INVERTER
Nmp_out out bit4 vdd vdd pmos_lvt nfin=3 $ rising edge into the detector input
Nmn_out out bit4 vss vss nmos_lvt nfin=2 $ detector input plus one feedback gate

* WIRE LOAD
Cw_nsel1b nsel1b vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_short_stack short_stack vss {cwire}
Cw_long_stack long_stack vss {cwire}
Cw_odd_stack odd_stack vss {cwire}
Cw_sample2 sample2 vss {cwire}
Cw_sample3 sample3 vss {cwire}
Cw_sample4 sample4 vss {cwire}
Cw_evaluate1 evaluate1 vss {cwire}
Cw_evaluate2 evaluate2 vss {cwire}
Cw_evaluate3 evaluate3 vss {cwire}
Cw_evaluate4 evaluate4 vss {cwire}
Cw_footer footer vss {cwire}
Cw_bit1b bit1b vss {cwire}
Cw_bit1b_stack bit1b_stack vss {cwire}
Cw_bit2 bit2 vss {cwire}
Cw_bit2_stack bit2_stack vss {cwire}
Cw_bit3b bit3b vss {cwire}
Cw_bit3b_stack bit3b_stack vss {cwire}
Cw_bit4 bit4 vss {cwire}
Cw_bit4_stack bit4_stack vss {cwire}
Cw_out out vss {cwire}
.ends eislock_div58
