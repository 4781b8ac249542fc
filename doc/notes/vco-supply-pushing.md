# VCO supply pushing

The oscillator shares the 0.7 V supply with the rest of the loop, so supply noise moves its frequency at a fixed band and control. We measure that pushing on the schematic in the osc bench and judge it against 1.0 GHz/V in the row supply_pushing at tt, ss and ff. The noise bench measures its own pushing and turns it into the time error of a small supply sinusoid through the loop.

## Measurement

Static pushing, osc bench:

- The lock points are the band and control that give 4.0 and 6.4 GHz with the corner's devices and temperature. The 6.4 GHz band and control come from the bench's fine sweep, the 4.0 GHz ones from six short runs in the band nearest 4.0 GHz at 0.35 V.
- Each lock point is found again at both supply ends of the specification, 0.665 and 0.735 V. One short run at the corner's control and one step on the corner's slope give the control there. The run at that control must land within 0.5% of the target, or the bench fails.
- At each end the supply then moves 10 mV down and up, with the band bits on the same supply. Each point is a 5 ns run at a 1 ps step limit, read from 2 ns at half its own supply.
- The bench prints the signed slope of each half step, down and up, for each lock point and end. supply_pushing_ghz_per_v is the largest magnitude of the eight.
- At tt the corner's supply of 0.70 V is not an end, so the 6.4 GHz lock point is also found there. Its slope over ±10 mV is supply_pushing_corner_ghz_per_v. At ss and ff it is the slope over ±10 mV at the end that is the corner's supply.

Pushing at 50 MHz, osc bench:

- One transient at the 6.4 GHz lock point and the corner's supply, with a 5 mV peak sinusoid at 50 MHz in series with the supply source. It runs 42.5 ns at a 2 ps step limit and is read over two ripple periods from 2 ns.
- Each cycle's frequency is placed at the middle of its period. A least squares fit of an offset, a linear drift and a sine and cosine at 50 MHz gives the frequency modulation, whose amplitude over 5 mV is supply_pushing_50mhz_ghz_per_v. Its phase is against the supply ripple, so a frequency that rises with the supply reads near 0°.
- Edges are read where the output crosses half the rippled supply, since the output inverter swings between the rails. On the tt run below a fixed level at 0.35 V read the amplitude 0.9% higher and the phase 2.8° further ahead.
- The same deck at a 1 ps step limit read 1000.6 kHz and 8.63° against 1006.2 kHz and 8.85° at 2 ps, in 40 s against 21 s (tt, the deck of the run below, ngspice by hand).

Ripple jitter, noise bench:

- At each N the bench runs the oscillator in the band and at the control where its fitted loop locks, at the corner's supply moved 10 mV either way. The slope between the two is the pushing Kpush of that N.
- The noise budget takes Kpush and a 5 mV peak ripple and finds the largest rms time error from 100 kHz to 200 MHz, |Kpush| A / f · |1/(1 + G)| / (√2 · 2π fout) (Noise budget, section Supply ripple). The bench prints it for each N, then ripple_jitter_ps and ripple_worst_mhz at the worst N.
- This is an estimate from the static pushing and the loop equations, and a model figure fitted to the schematic. It leaves out the ripple on the pump, filter and divider.

## Results

`signoff sim signoff/eislock.toml osc --corner C` on the tree of this change over commit 6eb5eb5, schematic. Pushing in GHz/V.

| Corner | supply_pushing_ghz_per_v | Worst case | At the corner's supply | At 50 MHz | Phase at 50 MHz | 50 MHz over static | Added bench time (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.3368 | 6.4 GHz, 0.665 V, down | 0.1897 | 0.2012 | 8.8° | 1.061 | 109.6 |
| ss | 0.6390 | 6.4 GHz, 0.665 V, down | 0.5982 | 0.6024 | 2.9° | 1.007 | 116.5 |
| ff | 0.1168 | 6.4 GHz, 0.665 V, down | 0.0459 | 0.0545 | 26.7° | 1.188 | 106.0 |

Signed slopes of each half step, same runs. Down is from 10 mV below the end to the end, up from the end to 10 mV above.

| Lock point | End | tt down | tt up | ss down | ss up | ff down | ff up |
|---|---|---|---|---|---|---|---|
| 4.0 GHz | 0.665 V | 0.1413 | 0.1227 | 0.2688 | 0.2356 | 0.0466 | 0.0407 |
| 4.0 GHz | 0.735 V | 0.0587 | 0.0533 | 0.1150 | 0.1036 | 0.0225 | 0.0209 |
| 6.4 GHz | 0.665 V | 0.3368 | 0.2891 | 0.6390 | 0.5575 | 0.1168 | 0.1009 |
| 6.4 GHz | 0.735 V | 0.1299 | 0.1159 | 0.2679 | 0.2420 | 0.0478 | 0.0440 |

| Corner | 4.0 GHz band | 6.4 GHz band | Lock error at the ends (%) |
|---|---|---|---|
| tt | 9 | 4 | 0.005 to 0.024 |
| ss | 5 | 1 | 0.009 to 0.028 |
| ff | 15 | 8 | 0.008 to 0.022 |

- Every slope is positive. The frequency rises with the supply, and less steeply as the supply rises. Each lock point pushes 2.1 to 2.6 times harder at 0.665 V than at 0.735 V, and the 6.4 GHz point 2.1 to 2.5 times harder than the 4.0 GHz point at the same end.
- The worst case is the 6.4 GHz point at the low end at every corner. ss is worst with 0.639 GHz/V against the row's 1.0 GHz/V.
- At 50 MHz the pushing holds within 1% and 6% of the static figure at ss and tt. At ff the static pushing is smallest, 0.046 GHz/V, and the ripple reads 19% above it with a 27° lead, 0.0545 against 0.0459 GHz/V.

## Ripple jitter

`signoff sim signoff/eislock.toml noise --corner ss` on the same tree, schematic, with the loop fitted to it. Ripple of 5 mV peak, jitter an estimate.

| N | Pushing at 0.665 V ±10 mV (GHz/V) | Ripple jitter (ps rms) |
|---|---|---|
| 10 | 0.2526 | 5.0308 |
| 12 | 0.3307 | 5.4406 |
| 14 | 0.4634 | 6.7711 |
| 16 | 0.4749 | 5.6654 |

- ripple_jitter_ps is 6.77 ps rms at N = 14, with the ripple at 3.533 MHz (ripple_worst_mhz).
- The worst frequency lies at a third of the closed-loop bandwidth of about 11 MHz. There the loop still passes about half of the ring's phase, and the free phase Kpush A / f is three times what it is at the bandwidth. The budget on the run's N = 14 input gives 0.51 for |1/(1 + G)| there.
- N = 16 locks in band 0 at 0.313 V and pushes 0.475 GHz/V, below the osc bench's 0.598 GHz/V in band 1 at 0.361 V. The two benches lock 6.4 GHz in different bands at ss.
- A 5 mV peak ripple in the loop band therefore costs about three times the random jitter estimate of 2.13 ps of the same run. No row of the specification judges it.

## On the quieter loop

The signoff run of commit 681d265 (the converter's 1:1 mirror and the filter and pump at four times) gave, on the schematic:

| Corner | supply_pushing_ghz_per_v | At 50 MHz | ripple_jitter_ps (estimate) |
|---|---|---|---|
| tt | 0.3441 | 0.2019 | 2.49 at N = 16, 4.0 MHz |
| ss | 0.6489 | 0.6061 | 6.89 at N = 14, 3.5 MHz |
| ff | 0.1197 | 0.0603 | not measured, the noise bench stops at ff (A quieter loop) |
