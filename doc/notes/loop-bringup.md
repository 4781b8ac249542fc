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
- Fix: the alignment run lasted 14 ns and counted edges after 4 ns. The steady release below replaced this window.

## Release before the held loop is steady

- Seen in the review of the first locked loop: the detector was released about 6 ns after the supply ramp, while the held feedback period still moved by about 400 ppm a cycle. The phase error grew from 30 to 39 ps over 28 ns before it decayed, and the preset error was read from cycles that were still moving.
- Cause: the bias loops, the ring and the pump's dump buffer settle for tens of nanoseconds after the supply ramp. With the detector held, the feedback period at tt was 9700, 4400, 2300, 1550, 1260 and 1150 ppm short of 2.5 ns over the first six cycles after 6 ns, and from 21 ns on it stayed about 1080 ppm short, within 30 ppm peak to peak (schematic design run of the held loop deck, band 2, trim 14, 80 ns, not kept).
- Fix: the alignment run is a paused session that reads the feedback edges every 5 ns and stops at the first 8 consecutive periods that each lie within 50 ppm of their mean (loopdesign::steady), by 150 ns at the latest. The preset error is the mean frequency of those 8 periods against its target, and the preset is corrected from it as before. The detector is released half a cycle after the last edge of that window, and the first reference edge leads the next feedback edge by the step. The settling run is still the same deck until the release.
- The dump node settles more slowly than the period. In the same design run it rose from 0.225 V at 4 ns to within 7 mV of vctrl at 40 ns and within 1 mV at 70 ns, so the first pump pulses after the release shared charge with it. The deck now starts dump at the preset control voltage (see the model agreement note).

## Held period wobble at ff

- Seen: the first form of the steady test asked for 8 periods within 50 ppm peak to peak. At ff (loop bench, band 6, trim 11, cells before the pump and bias repairs) the held period settled by 15 ns but then repeated a pattern of 6 cycles from 2493.57 to 2493.73 ps, 64 ppm peak to peak about a mean that did not move, and the bench stopped at 150 ns without a release.
- Fix: each of the 8 periods must lie within 50 ppm of their mean. The ff pattern lies within 32 ppm of its mean, and a period that still moves by 400 ppm a cycle fails as before.

## Held period noise at ff on the repaired pump

- Seen: at ff on the repaired pump and detector (loop bench), the held period alternates from cycle to cycle by up to ±90 ppm about a mean that does not move, for example 2797 ppm and then 2888 ppm short of 2.5 ns. The first alignment run found 8 periods within 50 ppm of their mean only at 85 ns, and the second at 35 ns.
- Not yet fixed. The test passes there by chance. A steadier form would compare the mean periods of two consecutive 8-cycle windows, or judge pairs of cycles, so that the release waits for drift and not for cycle-to-cycle noise.
- Fix: on the amplifier-fed oscillator the single-period form never passed at ff within 150 ns, with periods alternating between about 1100 and 1210 ppm short of 2.5 ns (loop bench at ff, commit 17ca2d9). The test now judges the 4 two-cycle periods of the 8 cycles, each within 50 ppm of their mean, and the loop bench at ff released at 28.8 ns.
