# Fractional feedback divider

eislock_divf divides vco by N = 2P + S whole cycles, P = 4..9 and S = 0 or 1, so N = 8..19, and puts each feedback edge on the rising edge of vco or on the falling edge after it (h). It serves the fractional mode's half-cycle modulator. It is one flat TSPC cell of 187 devices on pmos_lvt and nmos_lvt. The integer dividers eislock_div2 and eislock_div58 and eislock_pll are unchanged, so the loop deck does not use it yet.

## Structure

- Clock split. clk passes two inverters, clkb a pass gate and one inverter of the same size, and a cross-coupled pair of 1-fin inverters pulls their crossings together. A separate pair of inverters clocks the prescaler, so that the edge-select clocks carry one flop each.
- Prescaler. Two TSPC bits a and b on vco divide by 2, or by 3 once when m3 is high in state (1,0). Its output clocks the counter at the start of each prescaler period.
- Counter. Five TSPC bits shift q1 to q5, and bit 1's feedback, q1 = !mp2 & !q2 & (!q3 | !mp0) | q1 & (mp1 & !q4 | mp2 & !q3) | mp2 & !q4 & (!q5 | !mp0), gives one cycle of P states for each code with no other cycle (Fractional divider counter lock-up states). q1 rises once a cycle, at state c1 (q1 & !q2). m3 is S in state c2 (q2 & !q3).
- Code register. Five TSPC flops take mp2, mp1, mp0, ms and mh on the rising edge of q1. A sixth flop passes h on when q2 falls, mid-count.
- Edge select. Flop A on clk samples c1 and the prescaler state (1,0) and rises at the vco edge that ends c1. Flop B on clkb takes A half a cycle later, through a pass gate that is open while clk is high, and a dummy of that gate loads B's output as B's input loads A's. A select gate with mirrored pull-up stacks passes A when h = 0 and B when h = 1, and fb follows through an inverter of 3 and 2 fins, as on eislock_div58.

## Why half-cycle steps

Half-cycle steps halve the modulator's quantisation jitter, about 2.3 ps at ss and I + F = 10 against about 4.65 ps for whole-cycle steps (DR-30 in the design review). The price is that any error of the half step, the clock skew of clk and clkb, the mismatch of flops A and B and the duty cycle of vco, becomes a periodic step error in fractional mode.

## Sizes that matter

| Devices | Size | Reason |
|---|---|---|
| clk and clkb drivers | 2 fins each | the same inverter on the same load, so only the first stage differs |
| pass gate against the first clk inverter | 2 and 2 fins | sets the skew, which the bench measures at 0.53 ps or less |
| cross-coupled pair | 1 fin | pulls the crossings together with little load |
| pass gate from A to B | 2 and 2 fins | full swing into B 4.5 ps before clkb at the ff ceiling (Fractional divider half step lost at the ceiling) |
| dummy pass gate and gate on B's output | 2 fins each | the load of B's input, on edge_b |
| flop A sample pull-up, pull-down | 2 and 4 fins | ratioed, settles long before clk |
| counter bit 1 feedback | 3-fin nmos in three-stacks | beats the 1-fin ratioed pull-up, as on eislock_div58 |
| counter clock buffer | 4 fins | clocks five bits, about 24 fins |

## Sampling state, latency and code window

- The code register samples all five pins together on the rising edge of q1, at the start of c1. That is two vco cycles before the feedback edge at the end of c1.
- That sample sets the count that follows this feedback edge, its P, its S in c2 and its h on its end edge. A code that changes after feedback edge k is taken just before edge k + 1 and sets the period from edge k + 1 to edge k + 2, which is N + (h(k+2) - h(k+1))/2 cycles.
- The code may change at any time from a rising fb edge until N - 3 vco cycles after it, N being the modulus of the count then running. For every N from 8 to 19 that is at least five vco cycles, 1.25 ns at 4.0 GHz and 0.78 ns at 6.4 GHz. In lock the count after an edge holds about I + F - 1 cycles, so at 400 MHz the window is over 1.5 ns at every output frequency.
- The div bench drives the code from an XSPICE state machine on fb with its outputs five vco cycles after each rising fb edge, the window's limit. It measures that delay on the pins.

## Bench

benches/div.tcl runs the ring with its output buffer and spine repeater, as in the oscillator bench, with eislock_divf in place of the integer dividers and two inverters on fb. Near 4.0 GHz it takes the band nearest at 0.35 V and solves the control from five short runs. The ceiling is band 0 with the control at the supply. At each point one run steps the code once every fb cycle through every N from 8 to 19 with h held at 0, then h toggling every cycle at N = 8, then the code alternating between N = 8, h = 0 and N = 19, h = 1. It counts each feedback period in half cycles, as the nearest whole number to the period over half the run's mean vco period, and compares it with the count its own codes, read from the pins, call for. The count does not depend on how long fb takes after its vco edge. A period more than 0.3 half cycle from every whole number is undecided and stops the bench with the periods named. A run that cannot be read or that does not cover the whole sequence fails the bench too. The half-step error, the measured half step less half the local vco period, and the worst distance of a period from its count are figures of their own.

At ff a 2 ps step limit stopped the run near 4.0 GHz with a time step too small, so that point runs at 1.5 ps, and a run that still stops that way is repeated once at 1 ps.

## Figures

div bench at tt, ss and ff, schematic, with the pass gate into flop B (Fractional divider half step lost at the ceiling), the eislock_divf of commit 2806fea.

| Figure | tt | ss | ff |
|---|---|---|---|
| Miscounts near 4.0 GHz and at the ceiling | 0, 0 | 0, 0 | 0, 0 |
| Moduli counted with h held, each point | 12 | 12 | 12 |
| Worst period off its count near 4.0 GHz and at the ceiling (half cycles) | 0.014, 0.007 | 0.008, 0.008 | 0.027, 0.027 |
| vco near 4.0 GHz (GHz), band | 4.001, band 9 | 4.004, band 5 | 4.001, band 15 |
| vco at the ceiling (GHz) | 20.11 | 12.96 | 31.04 |
| Feedback period N = 8 and 19 near 4.0 GHz (ns) | 1.9995, 4.7488 | 1.9980, 4.7449 | 1.9996, 4.7491 |
| Feedback period N = 8 and 19 at the ceiling (ns) | 0.3979, 0.9450 | 0.6173, 1.4661 | 0.2577, 0.6121 |
| Half-step error, worst, near 4.0 GHz and at the ceiling (ps) | 1.784, 0.184 | 0.856, 0.293 | 3.364, 0.435 |
| Half-step error, mean, near 4.0 GHz and at the ceiling (ps) | 1.752, -0.160 | 0.841, 0.277 | 3.363, -0.424 |
| clkb against clk skew near 4.0 GHz and at the ceiling (ps) | -0.483, -0.342 | -0.411, -0.276 | -0.525, -0.398 |
| vco duty cycle near 4.0 GHz and at the ceiling (%) | 50.21, 49.39 | 49.65, 49.36 | 51.02, 49.59 |
| Code change after fb near 4.0 GHz (vco cycles) | 5.006 to 5.011 | 5.009 to 5.014 | 5.006 to 5.007 |
| Bench time (s) | 378 | 400 | 406 |

- The half-step error near 4.0 GHz follows the vco duty cycle. A duty cycle of 51.02% at ff near 4.0 GHz alone makes 2.55 ps of the 3.36 ps there, and the skew of clk and clkb stays under 0.53 ps. The rest, about 1.3 ps at ff to 2.1 ps at ss near 4.0 GHz, comes from flops A and B and the select gate.
- At the ceiling the worst half-step error is 0.44 ps at ff, against 4.60 ps on the cell before the pass gate. Near 4.0 GHz it rose by 0.14 ps at ff and 0.21 ps at tt against that cell.
- Every period lies within 0.03 half cycle of its count, against the 0.3 at which the bench stops as undecided.
- The half-step error is a periodic step error in fractional mode. Its effect on the loop's output is not yet measured.
- The bench took 378 to 406 s of wall time on a shared machine, over the 5 minutes aimed at.
- The cell is 187 devices against 50 for eislock_div2 and eislock_div58. In the loop deck that would add about 140 devices to about 200, so the loop bench in fractional mode will cost about 1.7 times as much a time point.
