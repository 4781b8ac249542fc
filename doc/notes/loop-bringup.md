# Bring-up of the transistor loop

We closed the loop first on behavioural blocks (model/eislock_loop.sp, kept in the repository) and used it to choose the filter. The blocks were then drawn and checked on benches of their own. The whole transistor deck locked at tt on its first run with correct start conditions, so the blocks were not swapped in one at a time. Three faults of the loop bench itself came first.

## Reference placed from a different run

- Seen: the first run lost a cycle right after the detector was released. The loop slipped to a 45 ps error and the bench stopped on a reference edge with no feedback edge near it.
- Cause: the alignment run had a running reference and the settling run a shifted one. The dividers start from an arbitrary state, and that small difference sent them into another start-up sequence, so the feedback edges of the two runs differed by nanoseconds.
- Fix: both runs are the same deck until the release. The reference stays low until its first edge, which comes after the release, and the detector is released half a cycle after a feedback edge. The first error now reads 30.14 ps for a 30 ps step.

## Operating point with a full supply

- Seen: with the supply at 0.7 V from the start, the operating point failed in gmin and source stepping (bias loops and ring nodes).
- Fix: the supply ramps up in 50 ps as in the oscillator benches. Start-up then moves the filter charge by about 2 mV, so the bench corrects the preset from the held loop's own feedback period until the start lies within 0.1% of N·fref. At tt the first attempt read +0.38% and the second −54 ppm.

## Alignment window at ff

- Seen: at ff the bench found only two feedback edges between 5 and 12 ns.
- Fix: the alignment run lasts 14 ns and counts edges after 4 ns.
