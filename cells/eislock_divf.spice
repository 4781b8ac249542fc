.subckt eislock_divf vco mp2 mp1 mp0 ms mh fb vdd vss
* FRACTIONAL FEEDBACK DIVIDER, N = 2P + S WHOLE CYCLES PLUS A HALF-CYCLE EDGE SELECT
* A TSPC divide-by-2/3 prescaler on vco clocks a five-bit counter of P = 4..9 states
* (P = mp + 4). The counter's feedback into bit 1 is
*   q1 = !mp2 & !q2 & (!q3 | !mp0) | q1 & (mp1 & !q4 | mp2 & !q3) | mp2 & !q4 & (!q5 | !mp0)
* which gives one cycle of P states for each code, lets every other state of the 32 join it
* within six edges, and lands a new code on its own cycle from the first state of any other
* cycle. Bit 1 rises once a cycle. State c1 is q1 & !q2, state c2 is q2 & !q3. With ms high
* the prescaler divides by three once, in c2. The feedback edge is taken at the vco edge that
* ends c1, so each feedback period holds P prescaler periods, N = 2P + S vco cycles.
*
* Every stage of the counter inverts, so the nets hold bit1b = !q1, bit2 = q2, bit3b = !q3,
* bit4 = q4 and bit5b = !q5, and while pclk is low sample2 = q1, sample3 = !q2 and
* sample5 = !q4, which bit 1's feedback uses as in eislock_div58.
*
* SAMPLING AND WINDOW
* The code register takes mp2, mp1, mp0, ms and mh together on the rising edge of q1, at the
* start of c1, two vco cycles before the feedback edge that ends c1. That code sets the
* count that follows this feedback edge and the edge that ends it: its P, its S in c2, and
* its h at its end. A code that changes after feedback edge k is taken before edge k + 1 and
* sets the period from edge k + 1 to edge k + 2. The code may change at any time from a
* rising fb edge until N - 3 vco cycles after it, N being the modulus of the count then
* running, so at least five vco cycles for every N from 8 to 19.
* The h bit passes to its own flop on the falling edge of q2, in the middle of the count,
* after the previous feedback pulse and before the edge it selects.
*
* EDGE SELECT
* Flop A samples c1 and the prescaler state (1,0) on the rising edge of clk and rises at the
* vco edge that ends c1. Flop B takes A on the rising edge of clkb, half a cycle later. B's
* input is a pass gate from A's output, open while clk is high, so A's edge reaches B one
* pass gate after it rises. A ratioed sample stage behind an inverter there settled too late
* at the ff ceiling, 31 GHz, and put each h = 1 edge 4.4 ps late. A and B have the same
* evaluate and output stages on the same loads, B's output carries a dummy pass gate and
* gate like the one on A's, clk and clkb come from matched paths held together by a
* cross-coupled pair, and the select gate has mirrored stacks, so the half step differs
* from half the vco period by the clock skew and the vco duty cycle.
*
* The sample stages are ratioed as in eislock_div2 and eislock_div58. Their only pull-up is
* the clocked pmos, so a low sample node rests at about 0.1 V while its clock is low.

* CLOCK SPLIT
* clk takes an inverter's fall and rise, clkb a pass gate's fall and the same inverter's rise.
Nmp_in0 clk_mid vco vdd vdd pmos_lvt nfin=2 $ first stage of clk, matches the pass gate
Nmn_in0 clk_mid vco vss vss nmos_lvt nfin=2 $ first stage of clk, matches the pass gate
Nmn_pass clkb_mid vdd vco vss nmos_lvt nfin=2 $ always on, delay of one inverter
Nmp_pass clkb_mid vss vco vdd pmos_lvt nfin=2 $ always on, helps the rising edge
Nmp_clk clk clk_mid vdd vdd pmos_lvt nfin=2 $ same as the clkb driver
Nmn_clk clk clk_mid vss vss nmos_lvt nfin=2 $ same as the clkb driver
Nmp_clkb clkb clkb_mid vdd vdd pmos_lvt nfin=2 $ same as the clk driver
Nmn_clkb clkb clkb_mid vss vss nmos_lvt nfin=2 $ same as the clk driver
Nmp_hold1 clkb clk vdd vdd pmos_lvt nfin=1 $ cross-coupled, pulls the crossings together
Nmn_hold1 clkb clk vss vss nmos_lvt nfin=1 $ cross-coupled, pulls the crossings together
Nmp_hold2 clk clkb vdd vdd pmos_lvt nfin=1 $ mirror of the other half
Nmn_hold2 clk clkb vss vss nmos_lvt nfin=1 $ mirror of the other half

* PRESCALER CLOCK
Nmp_pre1 pre_mid vco vdd vdd pmos_lvt nfin=2 $ small load on vco
Nmn_pre1 pre_mid vco vss vss nmos_lvt nfin=2 $ small load on vco
Nmp_pre2 pclk_in pre_mid vdd vdd pmos_lvt nfin=3 $ drives two flops
Nmn_pre2 pclk_in pre_mid vss vss nmos_lvt nfin=3 $ drives two flops

* PRESCALER BIT A
* a = !b & (!a | m3), so a toggles while m3 is low and holds one more cycle in (1,0) when high
Nmp_sample_a sample_a pclk_in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_a1 sample_a pre_b vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmn_sample_a2 sample_a pre_a sample_a_stack vss nmos_lvt nfin=3 $ two-stack beats the pull-up
Nmn_sample_a3 sample_a_stack m3b vss vss nmos_lvt nfin=3 $ two-stack beats the pull-up
Nmp_evaluate_a evaluate_a pclk_in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate_a evaluate_a sample_a pre_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_pre_a pre_a evaluate_a vdd vdd pmos_lvt nfin=2 $ drives the output inverter
Nmn_pre_a_clock pre_a pclk_in pre_a_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_pre_a pre_a_stack evaluate_a vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up

* PRESCALER BIT B
* b = a & !b & m3, high for the added cycle only
Nmp_sample_b sample_b pclk_in vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_b1 sample_b pre_ab vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmn_sample_b2 sample_b pre_b vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmn_sample_b3 sample_b m3b vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_b evaluate_b pclk_in vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate_b evaluate_b sample_b pre_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_pre_b pre_b evaluate_b vdd vdd pmos_lvt nfin=1 $ drives three gates
Nmn_pre_b_clock pre_b pclk_in pre_b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_pre_b pre_b_stack evaluate_b vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_pre_footer pre_footer pclk_in vss vss nmos_lvt nfin=3 $ one node discharges at a time

* PRESCALER OUTPUT
* pclk rises as a falls, at the start of every prescaler period
Nmp_pre_ab pre_ab pre_a vdd vdd pmos_lvt nfin=2 $ logic and the counter clock buffer
Nmn_pre_ab pre_ab pre_a vss vss nmos_lvt nfin=2 $ logic and the counter clock buffer
Nmp_pclk_mid pclk_mid pre_ab vdd vdd pmos_lvt nfin=2 $ taper to the counter clock
Nmn_pclk_mid pclk_mid pre_ab vss vss nmos_lvt nfin=2 $ taper to the counter clock
Nmp_pclk pclk pclk_mid vdd vdd pmos_lvt nfin=4 $ clocks five bits, about 24 fins
Nmn_pclk pclk pclk_mid vss vss nmos_lvt nfin=4 $ clocks five bits, about 24 fins

* EXTENSION SELECT
* m3b is low in c2 when the sampled S is 1
Nmp_m3_s m3b code_s vdd vdd pmos_lvt nfin=1 $ static NAND, smallest device
Nmp_m3_2 m3b bit2 vdd vdd pmos_lvt nfin=1 $ static NAND, smallest device
Nmp_m3_3 m3b bit3b vdd vdd pmos_lvt nfin=1 $ static NAND, smallest device
Nmn_m3_2 m3b bit2 m3_stack1 vss nmos_lvt nfin=2 $ three-stack, settles within a prescaler period
Nmn_m3_3 m3_stack1 bit3b m3_stack2 vss nmos_lvt nfin=2 $ three-stack, settles within a prescaler period
Nmn_m3_s m3_stack2 code_s vss vss nmos_lvt nfin=2 $ static input nearest the rail

* COUNTER BIT 1 SAMPLE STAGE AND FEEDBACK
* Counter literals sit nearest the sample node, code literals nearest the rail.
Nmp_sample1 sample1 pclk vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_low_a sample1 sample3 low_stack vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_low_b low_stack bit3b low_code vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_low_c low_stack code_p0b low_code vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_low_d low_code code_p2b vss vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_run_a sample1 sample2 run_stack vss nmos_lvt nfin=3 $ shared by both run paths
Nmn_run_b run_stack sample5 run_four vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_run_c run_four code_p1 vss vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_run_d run_stack bit3b run_three vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_run_e run_three code_p2 vss vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_high_a sample1 sample5 high_stack vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_high_b high_stack bit5b high_code vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_high_c high_stack code_p0b high_code vss nmos_lvt nfin=3 $ three-stack beats the pull-up
Nmn_high_d high_code code_p2 vss vss nmos_lvt nfin=3 $ three-stack beats the pull-up

* COUNTER BIT 2 TO 5 SAMPLE STAGES
Nmp_sample2 sample2 pclk vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample2 sample2 bit1b vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_sample3 sample3 pclk vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample3 sample3 bit2 vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_sample4 sample4 pclk vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample4 sample4 bit3b vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_sample5 sample5 pclk vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample5 sample5 bit4 vss vss nmos_lvt nfin=2 $ twice the pull-up

* COUNTER EVALUATE STAGES
Nmp_evaluate1 evaluate1 pclk vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate1 evaluate1 sample1 count_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate2 evaluate2 pclk vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate2 evaluate2 sample2 count_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate3 evaluate3 pclk vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate3 evaluate3 sample3 count_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate4 evaluate4 pclk vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate4 evaluate4 sample4 count_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_evaluate5 evaluate5 pclk vdd vdd pmos_lvt nfin=1 $ precharge in half a cycle
Nmn_evaluate5 evaluate5 sample5 count_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmn_count_footer count_footer pclk vss vss nmos_lvt nfin=4 $ up to five nodes discharge at once

* COUNTER STATE STAGES
Nmp_bit1b bit1b evaluate1 vdd vdd pmos_lvt nfin=2 $ drives a sample, flop A and the load clock
Nmn_bit1b_clock bit1b pclk bit1b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit1b bit1b_stack evaluate1 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit2 bit2 evaluate2 vdd vdd pmos_lvt nfin=1 $ drives four gates
Nmn_bit2_clock bit2 pclk bit2_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit2 bit2_stack evaluate2 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit3b bit3b evaluate3 vdd vdd pmos_lvt nfin=1 $ drives a sample and three feedback gates
Nmn_bit3b_clock bit3b pclk bit3b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit3b bit3b_stack evaluate3 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit4 bit4 evaluate4 vdd vdd pmos_lvt nfin=1 $ drives one sample gate
Nmn_bit4_clock bit4 pclk bit4_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit4 bit4_stack evaluate4 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmp_bit5b bit5b evaluate5 vdd vdd pmos_lvt nfin=1 $ drives one feedback gate
Nmn_bit5b_clock bit5b pclk bit5b_stack vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up
Nmn_bit5b bit5b_stack evaluate5 vss vss nmos_lvt nfin=2 $ two-stack as fast as the pull-up

* CODE CLOCKS
* load rises with q1, at the start of c1. hold_clock rises as q2 falls, mid-count.
Nmp_load load bit1b vdd vdd pmos_lvt nfin=3 $ clocks five flops, about 22 fins
Nmn_load load bit1b vss vss nmos_lvt nfin=2 $ clocks five flops, about 22 fins
Nmp_hold_clock hold_clock bit2 vdd vdd pmos_lvt nfin=1 $ clocks one flop
Nmn_hold_clock hold_clock bit2 vss vss nmos_lvt nfin=1 $ clocks one flop

* CODE REGISTER
* Each flop stores the complement of its pin. The sample stages follow the pins while load
* is low and hold while it is high, so the pins may move at any time but the edge of load.
Nmp_sample_p2 sample_p2 load vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_p2 sample_p2 mp2 vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_p2 evaluate_p2 load vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_p2 evaluate_p2 sample_p2 code_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_code_p2b code_p2b evaluate_p2 vdd vdd pmos_lvt nfin=1 $ static for a whole count
Nmn_code_p2b_clock code_p2b load code_p2b_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_p2b code_p2b_stack evaluate_p2 vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmp_sample_p1 sample_p1 load vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_p1 sample_p1 mp1 vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_p1 evaluate_p1 load vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_p1 evaluate_p1 sample_p1 code_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_code_p1b code_p1b evaluate_p1 vdd vdd pmos_lvt nfin=1 $ static for a whole count
Nmn_code_p1b_clock code_p1b load code_p1b_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_p1b code_p1b_stack evaluate_p1 vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmp_sample_p0 sample_p0 load vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_p0 sample_p0 mp0 vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_p0 evaluate_p0 load vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_p0 evaluate_p0 sample_p0 code_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_code_p0b code_p0b evaluate_p0 vdd vdd pmos_lvt nfin=1 $ static for a whole count
Nmn_code_p0b_clock code_p0b load code_p0b_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_p0b code_p0b_stack evaluate_p0 vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmp_sample_s sample_s load vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_s sample_s ms vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_s evaluate_s load vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_s evaluate_s sample_s code_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_code_sb code_sb evaluate_s vdd vdd pmos_lvt nfin=1 $ static for a whole count
Nmn_code_sb_clock code_sb load code_sb_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_sb code_sb_stack evaluate_s vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmp_sample_h sample_h load vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_h sample_h mh vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_h evaluate_h load vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_h evaluate_h sample_h code_footer vss nmos_lvt nfin=2 $ discharge through the shared footer
Nmp_code_hb code_hb evaluate_h vdd vdd pmos_lvt nfin=1 $ static for a whole count
Nmn_code_hb_clock code_hb load code_hb_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_hb code_hb_stack evaluate_h vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_code_footer code_footer load vss vss nmos_lvt nfin=4 $ up to five nodes discharge at once

* CODE COMPLEMENTS
Nmp_code_p2 code_p2 code_p2b vdd vdd pmos_lvt nfin=1 $ static level, smallest device
Nmn_code_p2 code_p2 code_p2b vss vss nmos_lvt nfin=1 $ static level, smallest device
Nmp_code_p1 code_p1 code_p1b vdd vdd pmos_lvt nfin=1 $ static level, smallest device
Nmn_code_p1 code_p1 code_p1b vss vss nmos_lvt nfin=1 $ static level, smallest device
Nmp_code_s code_s code_sb vdd vdd pmos_lvt nfin=1 $ static level, smallest device
Nmn_code_s code_s code_sb vss vss nmos_lvt nfin=1 $ static level, smallest device

* EDGE SELECT FLOP H
* Takes the sampled h mid-count and holds it through the feedback pulse it selects.
Nmp_sample_sel sample_sel hold_clock vdd vdd pmos_lvt nfin=1 $ weakest clocked pull-up, ratioed
Nmn_sample_sel sample_sel code_hb vss vss nmos_lvt nfin=2 $ twice the pull-up
Nmp_evaluate_sel evaluate_sel hold_clock vdd vdd pmos_lvt nfin=1 $ precharge
Nmn_evaluate_sel evaluate_sel sample_sel sel_footer vss nmos_lvt nfin=2 $ two-stack discharge
Nmn_sel_footer sel_footer hold_clock vss vss nmos_lvt nfin=2 $ footer, matches the stack
Nmp_sel sel evaluate_sel vdd vdd pmos_lvt nfin=1 $ drives two select gates and an inverter
Nmn_sel_clock sel hold_clock sel_stack vss nmos_lvt nfin=2 $ two-stack pull-down
Nmn_sel sel_stack evaluate_sel vss vss nmos_lvt nfin=2 $ two-stack pull-down
Nmp_selb selb sel vdd vdd pmos_lvt nfin=1 $ static during the pulse
Nmn_selb selb sel vss vss nmos_lvt nfin=1 $ static during the pulse

* FLOP A ON CLK
* Samples c1 & (1,0): low if !q1, q2, !a or b
Nmp_sample_ea sample_ea clk vdd vdd pmos_lvt nfin=2 $ ratioed, settles well before clk
Nmn_sample_ea1 sample_ea bit1b vss vss nmos_lvt nfin=4 $ twice the pull-up
Nmn_sample_ea2 sample_ea bit2 vss vss nmos_lvt nfin=4 $ twice the pull-up
Nmn_sample_ea3 sample_ea pre_ab vss vss nmos_lvt nfin=4 $ twice the pull-up
Nmn_sample_ea4 sample_ea pre_b vss vss nmos_lvt nfin=4 $ twice the pull-up
Nmp_evaluate_ea evaluate_ea clk vdd vdd pmos_lvt nfin=1 $ same as flop B
Nmn_evaluate_ea evaluate_ea sample_ea evaluate_ea_stack vss nmos_lvt nfin=2 $ same as flop B
Nmn_evaluate_ea_clock evaluate_ea_stack clk vss vss nmos_lvt nfin=2 $ same as flop B
Nmp_edge_a edge_a evaluate_ea vdd vdd pmos_lvt nfin=2 $ same as flop B, sets the edge
Nmn_edge_a_clock edge_a clk edge_a_stack vss nmos_lvt nfin=2 $ same as flop B
Nmn_edge_a edge_a_stack evaluate_ea vss vss nmos_lvt nfin=2 $ same as flop B

* FLOP B ON CLKB
* sample_eb follows edge_a while clk is high and holds while clkb is high. edge_a moves only
* while clk is high, so it is still when the gate closes.
Nmn_pass_eb sample_eb clk edge_a vss nmos_lvt nfin=2 $ full swing with the pmos, small load on edge_a
Nmp_pass_eb sample_eb clkb edge_a vdd pmos_lvt nfin=2 $ full swing with the nmos, small load on edge_a
Nmp_evaluate_eb evaluate_eb clkb vdd vdd pmos_lvt nfin=1 $ same as flop A
Nmn_evaluate_eb evaluate_eb sample_eb evaluate_eb_stack vss nmos_lvt nfin=2 $ same as flop A
Nmn_evaluate_eb_clock evaluate_eb_stack clkb vss vss nmos_lvt nfin=2 $ same as flop A
Nmp_edge_b edge_b evaluate_eb vdd vdd pmos_lvt nfin=2 $ same as flop A, sets the edge
Nmn_edge_b_clock edge_b clkb edge_b_stack vss nmos_lvt nfin=2 $ same as flop A
Nmn_edge_b edge_b_stack evaluate_eb vss vss nmos_lvt nfin=2 $ same as flop A
Nmn_pass_bb edge_bb clkb edge_b vss nmos_lvt nfin=2 $ dummy, open while edge_b moves, as B's gate is for edge_a
Nmp_pass_bb edge_bb clk edge_b vdd pmos_lvt nfin=2 $ dummy, open while edge_b moves, as B's gate is for edge_a
Nmn_load_bb vss edge_bb vss vss nmos_lvt nfin=2 $ dummy gate load, as evaluate_eb on sample_eb

* SELECT GATE
* fb_b = !(edge_a & selb | edge_b & sel). The pull-up is split into two stacks of opposite
* order, so either input sees the same inner node.
Nmn_select_a fb_b edge_a select_a_stack vss nmos_lvt nfin=2 $ same as the other path
Nmn_select_ah select_a_stack selb vss vss nmos_lvt nfin=2 $ static during the pulse
Nmn_select_b fb_b edge_b select_b_stack vss nmos_lvt nfin=2 $ same as the other path
Nmn_select_bh select_b_stack sel vss vss nmos_lvt nfin=2 $ static during the pulse
Nmp_select_a1 select_up1 edge_a vdd vdd pmos_lvt nfin=1 $ stack 1, path a on top
Nmp_select_ah1 select_up1 selb vdd vdd pmos_lvt nfin=1 $ stack 1, path a on top
Nmp_select_b1 fb_b edge_b select_up1 vdd pmos_lvt nfin=1 $ stack 1, path b below
Nmp_select_bh1 fb_b sel select_up1 vdd pmos_lvt nfin=1 $ stack 1, path b below
Nmp_select_b2 select_up2 edge_b vdd vdd pmos_lvt nfin=1 $ stack 2, path b on top
Nmp_select_bh2 select_up2 sel vdd vdd pmos_lvt nfin=1 $ stack 2, path b on top
Nmp_select_a2 fb_b edge_a select_up2 vdd pmos_lvt nfin=1 $ stack 2, path a below
Nmp_select_ah2 fb_b selb select_up2 vdd pmos_lvt nfin=1 $ stack 2, path a below

* OUTPUT INVERTER
Nmp_fb fb fb_b vdd vdd pmos_lvt nfin=3 $ rising edge into the detector input
Nmn_fb fb fb_b vss vss nmos_lvt nfin=2 $ detector input

* WIRE LOAD
Cw_clk_mid clk_mid vss {cwire}
Cw_clkb_mid clkb_mid vss {cwire}
Cw_clk clk vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_pre_mid pre_mid vss {cwire}
Cw_pclk_in pclk_in vss {cwire}
Cw_sample_a sample_a vss {cwire}
Cw_sample_a_stack sample_a_stack vss {cwire}
Cw_evaluate_a evaluate_a vss {cwire}
Cw_pre_a pre_a vss {cwire}
Cw_pre_a_stack pre_a_stack vss {cwire}
Cw_sample_b sample_b vss {cwire}
Cw_evaluate_b evaluate_b vss {cwire}
Cw_pre_b pre_b vss {cwire}
Cw_pre_b_stack pre_b_stack vss {cwire}
Cw_pre_footer pre_footer vss {cwire}
Cw_pre_ab pre_ab vss {cwire}
Cw_pclk_mid pclk_mid vss {cwire}
Cw_pclk pclk vss {cwire}
Cw_m3b m3b vss {cwire}
Cw_m3_stack1 m3_stack1 vss {cwire}
Cw_m3_stack2 m3_stack2 vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_low_stack low_stack vss {cwire}
Cw_low_code low_code vss {cwire}
Cw_run_stack run_stack vss {cwire}
Cw_run_four run_four vss {cwire}
Cw_run_three run_three vss {cwire}
Cw_high_stack high_stack vss {cwire}
Cw_high_code high_code vss {cwire}
Cw_sample2 sample2 vss {cwire}
Cw_sample3 sample3 vss {cwire}
Cw_sample4 sample4 vss {cwire}
Cw_sample5 sample5 vss {cwire}
Cw_evaluate1 evaluate1 vss {cwire}
Cw_evaluate2 evaluate2 vss {cwire}
Cw_evaluate3 evaluate3 vss {cwire}
Cw_evaluate4 evaluate4 vss {cwire}
Cw_evaluate5 evaluate5 vss {cwire}
Cw_count_footer count_footer vss {cwire}
Cw_bit1b bit1b vss {cwire}
Cw_bit1b_stack bit1b_stack vss {cwire}
Cw_bit2 bit2 vss {cwire}
Cw_bit2_stack bit2_stack vss {cwire}
Cw_bit3b bit3b vss {cwire}
Cw_bit3b_stack bit3b_stack vss {cwire}
Cw_bit4 bit4 vss {cwire}
Cw_bit4_stack bit4_stack vss {cwire}
Cw_bit5b bit5b vss {cwire}
Cw_bit5b_stack bit5b_stack vss {cwire}
Cw_load load vss {cwire}
Cw_hold_clock hold_clock vss {cwire}
Cw_sample_p2 sample_p2 vss {cwire}
Cw_evaluate_p2 evaluate_p2 vss {cwire}
Cw_code_p2b code_p2b vss {cwire}
Cw_code_p2b_stack code_p2b_stack vss {cwire}
Cw_sample_p1 sample_p1 vss {cwire}
Cw_evaluate_p1 evaluate_p1 vss {cwire}
Cw_code_p1b code_p1b vss {cwire}
Cw_code_p1b_stack code_p1b_stack vss {cwire}
Cw_sample_p0 sample_p0 vss {cwire}
Cw_evaluate_p0 evaluate_p0 vss {cwire}
Cw_code_p0b code_p0b vss {cwire}
Cw_code_p0b_stack code_p0b_stack vss {cwire}
Cw_sample_s sample_s vss {cwire}
Cw_evaluate_s evaluate_s vss {cwire}
Cw_code_sb code_sb vss {cwire}
Cw_code_sb_stack code_sb_stack vss {cwire}
Cw_sample_h sample_h vss {cwire}
Cw_evaluate_h evaluate_h vss {cwire}
Cw_code_hb code_hb vss {cwire}
Cw_code_hb_stack code_hb_stack vss {cwire}
Cw_code_footer code_footer vss {cwire}
Cw_code_p2 code_p2 vss {cwire}
Cw_code_p1 code_p1 vss {cwire}
Cw_code_s code_s vss {cwire}
Cw_sample_sel sample_sel vss {cwire}
Cw_evaluate_sel evaluate_sel vss {cwire}
Cw_sel_footer sel_footer vss {cwire}
Cw_sel sel vss {cwire}
Cw_sel_stack sel_stack vss {cwire}
Cw_selb selb vss {cwire}
Cw_sample_ea sample_ea vss {cwire}
Cw_evaluate_ea evaluate_ea vss {cwire}
Cw_evaluate_ea_stack evaluate_ea_stack vss {cwire}
Cw_edge_a edge_a vss {cwire}
Cw_edge_a_stack edge_a_stack vss {cwire}
Cw_sample_eb sample_eb vss {cwire}
Cw_evaluate_eb evaluate_eb vss {cwire}
Cw_evaluate_eb_stack evaluate_eb_stack vss {cwire}
Cw_edge_b edge_b vss {cwire}
Cw_edge_b_stack edge_b_stack vss {cwire}
Cw_edge_bb edge_bb vss {cwire}
Cw_select_a_stack select_a_stack vss {cwire}
Cw_select_b_stack select_b_stack vss {cwire}
Cw_select_up1 select_up1 vss {cwire}
Cw_select_up2 select_up2 vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_fb fb vss {cwire}
.ends eislock_divf
