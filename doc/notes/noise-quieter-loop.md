# A quieter loop

The fractional mode adds the modulator's quantisation noise to the random jitter, so the random part has a target of its own, 1.0 ps at ss (row jitter_target). At commit 6eb5eb5 the noise bench estimated 2.13 ps at ss and N = 16, with the filter resistor R1 and the feed converter carrying most of it. We made three design changes, each with a noise bench run at ss. We keep the first, and the second at four times. The pump at six times brought the jitter to 1.083 ps but cost phase margin at ff, and the larger ring brought it to 0.894 ps but its estimate does not hold, so we took both out. The row stays open at 1.187 ps.

## Changes

| Attempt | Change | Kept |
|---|---|---|
| 1 | Converter amplifier at four times the current, reference mirror 1:1 in place of 1:4, sense resistors at a quarter, band switches at four times | yes |
| 2 | Pump current four, then six times, R1 a quarter, then a sixth (316.67 Ω), C1 and C2 four times (180 and 5.2 pF), detector outputs and preset buffer resized (Filter and pump scaled for noise, in these notes) | at four times |
| 3 | Ring devices, node and bank capacitors, restorer coupling and converter at twice the size and current, same tuning curves | no |

- Attempt 1. The reference device's noise reached the ring four times over through the 1:4 mirror and was 40% of the converter's noise power (.noise of the bench's feed deck at ss, N = 16, 10 MHz). At 1:1 it counts once. The amplifier's input pair and loads carried 32%, so they run at four times the current, and the sense resistors carry the ring's current.
- Attempt 2. R1's noise at the same bandwidth falls as the square root of R1, and R1 falls with the pump current. C1 + C2 stays under 200 pF, so C1 took four times. The pump at six times moved the zero up by 1.5, and the model bench's phase margin at ff fell from 61.4 to 55.05°, so the pump stays at four times. The pump's own noise falls with its transimpedance.
- Attempt 3. The ring's and the feed's noise powers fall as their charge per cycle rises, so twice the devices, capacitance and current halve them.

## Runs

Every figure is an estimate from `signoff sim signoff/eislock.toml noise --corner C` (schematic, with the loop fitted to it), random jitter in ps rms from 100 kHz to 200 MHz at the worst N of each run. Power is the bench's PLL held near lock at N = 16.

| Tree | Corner | Total | R1 | Feed | Pump | Ring | Power (mW) | fom_db |
|---|---|---|---|---|---|---|---|---|
| 6eb5eb5 | ss | 2.130 | 1.522 | 1.398 | 0.359 | 0.356 | 2.99 | −228.68 |
| Attempt 1 (commit 94b0e92) | ss | 1.799 | 1.521 | 0.812 | 0.359 | 0.355 | 4.95 | −227.96 |
| Attempt 2 at four times alone, on 6eb5eb5's converter | ss | 1.645 | 0.761 | 1.398 | 0.190 | 0.356 | not run | |
| Attempts 1 and 3 | ss | 1.688 | 1.522 | 0.575 | 0.359 | 0.251 | 9.34 | −225.75 |
| Attempts 1, 2 at six times and 3 (commit e832d41) | ss | 0.894 | 0.623 | 0.562 | 0.165 | 0.245 | 10.37 | −230.82 |
| Attempts 1 and 2 at six times (commit e8eb8cc) | ss | 1.083 | 0.622 | 0.794 | 0.164 | 0.347 | 6.00 | −231.53 |
| Attempts 1 and 2 at six times (commit e8eb8cc) | tt | 0.955 | 0.509 | 0.759 | 0.112 | 0.238 | 8.37 | −232.14 |

- With attempts 1 and 3 in place, the budget gave 1.009 ps for the pump at four times on the same inputs, so we took the pump to six times at the same capacitors.
| Attempts 1 and 2 at four times (commit 681d265, kept), signoff run in the README | ss | 1.187 | 0.760 | 0.812 | 0.190 | 0.355 | 5.85 | −230.84 |

- Each attempt buys jitter with power. From 6eb5eb5 to the kept design the figure of merit gains 2.2 dB where the jitter gains 5.1 dB.
- The feed converter is now the largest source, then R1.

## Why attempt 3 came out

The ring at twice the size failed the noise bench's check of its charge kicks (Ring at twice the size, in these notes).

## The check at ff

The noise bench now runs at tt, ss and ff (row jitter_every_corner). At ff, N = 16, its check of kick linearity first read 5.3% on the kept design (signoff run of commit 681d265), over its 5%. The doubled kicks then came at the end of the schedule and landed up to 2.4 ps past the single kicks they repeat, on ring1's steepest edge. Each doubled kick now follows its single kick at once, and the check reads 1.24% at ff, 1.32% at tt and 2.11% at ss on the same decks (Linearity check at N = 16, in Ring oscillator phase-noise sources). The noise bench at ff then gave 0.94 ps (estimate, worst N = 10), ripple_jitter_ps 0.62, held PLL power 10.31 mW and fom_db −231.66, and at tt and ss the same jitter as before within 0.02% (noise bench runs of the worktree on 9c98f1c with that change, schematic).

## What we did not take

- A lower Kvco. A supply-referred fixed share of the ring's current lowers Kvco but adds its own supply pushing (about 2.3 GHz/V at a 25% share by hand), and a share with the opposite temperature slope undoes the converter's temperature offset that the drift rows rest on.
- A larger amplifier alone. Twice the amplifier's current again lowered the converter's noise power by 10% on the feed deck of the attempt 1 run, at ss in band 0, for another milliampere.
- A lower C2 pole. At 1.5 times C2 the budget left R1's share as it was and put the ring's and the feed's higher, 1.22 against 1.19 ps at four times.
