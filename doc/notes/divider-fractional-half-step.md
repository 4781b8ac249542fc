# Fractional divider half step lost at the ceiling

The first div bench run at ff (schematic, the worktree of this change before the fix) counted every whole modulus right at both points, but at the ring's ceiling, 31.04 GHz, each feedback edge asked on a falling vco edge (h = 1) did not come. Two periods then merged, for example 32 half cycles where 17 and 15 were due, and the run gave 12 miscounts. Near 4.0 GHz at ff and at both points at ss there was no miscount.

## First fix, sizes

- Cause: flop B took flop A through A's inverter into a ratioed sample stage, and its sample node had to be high before clkb rose, half a vco cycle after A's clock, 16 ps at the ff ceiling. With a 1-fin inverter and a 1-fin clocked pull-up on B's sample node that path did not settle in time, so B never saw A.
- Fix: the inverter to B at 2 fins, and B's clocked pull-up at 2 fins against a 4-fin pull-down. Every h = 1 edge then came.
- The half step was still late at the ff ceiling, by 4.4 ps on average and 4.6 ps at worst (div bench, ff, schematic, worktree of this change). That is 0.29 of a half cycle there.

## Late half step

- Cause: B's input still settled only just before clkb rose. In a scratch run of the ring and the cell at the ff ceiling with the code held (schematic, worktree of this change, not kept), B's sample node crossed half the supply 23.2 ps after the vco rise that clocks A, and clkb rose at 23.4 ps. B's evaluate node then fell 10.1 ps after clkb, where A's falls 4.6 ps after clk. fb came 34.2 ps after its falling vco edge with h = 1 and 28.8 ps after its rising one with h = 0.
- Near 4.0 GHz the same path has 125 ps, so the error there is the duty cycle and the skew, and the flops add under 1 ps.

## Second fix, pass gate

- B's input is now a pass gate from edge_a, open while clk is high, in place of the inverter and the ratioed sample stage. edge_a moves only while clk is high, so it is still when the gate closes at the rising edge of clkb, and B's input holds through clkb's high phase.
- B's output carries a dummy of the same pass gate, open while clkb is high, into a 2-fin gate, so edge_b sees the load that B's input puts on edge_a as it rises. The cell lost four devices and gained five, 187 in all.
- In the same scratch run on the new cell, B's input crosses half the supply 19.0 ps after the vco rise, 4.5 ps before clkb, and B's evaluate node falls 5.5 ps after clkb, where A's falls 4.7 ps after clk. fb comes 29.6 ps after its falling vco edge with h = 1 and 29.7 ps after its rising one with h = 0.

## Counting

- The bench first counted vco crossings between rising fb edges. fb leaves its vco edge almost a cycle later at the ff ceiling, so a 4.4 ps late edge moved the fb crossing past the next vco crossing and the count read one high then one low, although the edge was 4.4 ps off, not a half cycle.
- The bench now counts each feedback period as the nearest whole number of half vco periods, using the run's mean vco period. A period more than 0.3 half cycle from every whole number stops the bench as undecided. The old ff run counted this way gives no miscount, with its worst period 0.286 half cycle off, just inside that.
- With the pass gate the worst period is 0.027 half cycle off at ff, and the half-step error at the ceiling is 0.435 ps against 4.603 ps (Fractional feedback divider, Figures).
