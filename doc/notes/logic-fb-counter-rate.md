# fb counter rate

The layout flow first timed fb at the reference period, 2500 ps. The counter sees fb much faster than that. At N = 10 a trim count of band 0 at the high preset level reaches up to 1.79 GHz at fast devices, 0.735 V and 125 °C, and with the loop closed and vctrl at the rail the lock detector counts up to the ring's ceiling, 2.04 GHz. On the routed layout of commit 3ef9b88 the counter's worst path took 0.81 ns, so it kept up only to about 1.2 GHz at slow (flow bench, SS libraries).

- Cause: the +1 of the counter was mapped to a ripple of eleven half adders, about 57 ps a bit at slow. Nothing in the SDC asked for more.
- Fix: fb is timed at 450 ps, 9% past the ceiling. The counter now runs in groups of four bits, and a group steps on a flag registered one edge before, when all bits below it became ones. The Gray code is registered from the counter one edge late, which no count difference sees. The logic bench still gives failures = 0, cases = 26 and reset_unknowns = 0, and a 10000-edge Icarus run of the counter alone (a scratch bench, not kept) stepped by one on every edge with one Gray bit changing.

Three tries on the way did not close 450 ps (flow runs on scratch copies, setup slack of the fb group at slow):

| Try | Slack (ns) |
|---|---|
| carry written as AND terms, stock flow | −0.330 |
| stock +1 with the adder map turned off, so ABC maps the carry (a chain of OR3 gates) | −0.059 |
| kept AND terms per four-bit group, stock flow (half adders within each group) | −0.119 |

Setting ABC's delay target to 450 ps did not change its mapping. The grouped counter leaves 0.052 ns at slow and 0.242 ns at fast.

The power figure also moved once. flow/report.tcl sets fb back to 2500 ps for the power, but OpenSTA takes the rate of the input activity from the clocks at the time the activity is set. Set before the change, it gave about 0.29 mW, the data activity of a 450 ps fb. It is now set after fb, which gives 0.217 mW at 400 MHz on both clocks.
