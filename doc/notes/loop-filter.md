# Filter zero and the trim constant

The filter is R1 = 1.9 kΩ in series with C1 = 45 pF, and C2 = 1.3 pF in shunt, each scaled by the corner's rscale or cscale. The zero sits near fc/4 and C1/C2 is about 35.

## Zero at fc/5, then fc/3

The first filter put the zero at fc/5 with C1/C2 = 25. On the behavioural loop this undershoots and creeps back with the zero's time constant. The 20-cycle test of 0.5 ps passed on the flat floor of the undershoot, 70 ns after the step, while the error was still 3.8 ps from its final value, so lock would be declared early and the static error read 3.8 ps off.

- Run: `tclsh model/run_loop.tcl -kgain 1 -r1 3440 -c1 36e-12 -c2 1.44e-12 -icp 31e-6` (10.0 MHz, 64.9°, window from 70 ns, mean −3.8 ps, final −0.03 ps).
- The zero then went to fc/3 (R1 = 2.2 kΩ, C1 = 30 pF, C2 = 0.85 pF at Icp = 30.5 µA). The trim holds fc while the zero moves with 1/(rscale·cscale), so fc/fz fell to about 2 at ff and the phase margin to 54° at −20% of loop gain.
- Fix: the zero near fc/4 with C1/C2 about 35, and a settling judgement that a slow tail cannot pass (see the settling note).

## Trim constant

The logic sets code = clamp(round(K/ΔC) − 16, 0, 31), and Icp is about Iu·(16 + code) times the DAC's gain of 0.97, with Iu about 1 µA. The new filter needs about 18% more loop gain Icp·Kvco/N than the old one (30.5 µA at 10.7 GHz/V at N = 16), about 36 µA, to keep 8 MHz at the low end of the gain spread.

- The band that the search picks at tt and 6.4 GHz is band 2 (6.545 GHz at 0.35 V). Swept at 0.266 V and 0.427 V (0.38 and 0.61 of vdd, the bias cell's new trim levels) it runs at 5.648 and 7.379 GHz, so ΔC = 69.2 counts in 256 cycles at N = 16 (schematic oscillator at tt, run on a design bench that is not kept).
- Icp = 36.0 µA is 37.1 units of 0.97 µA, so K = 37.1 × 69.2 ≈ 2570. At ΔC = 69 this gives code 21, 37 units or about 35.9 µA. The local Kvco there is 10.7 GHz/V, as before.
- With the current bias cell's levels of 0.25 and 0.45 V, ΔC is about 86 and the same K gives code 14, about 29 µA, so the loop runs slower until the new levels land.

## Loop equations at the chosen gain

From loopdesign::bandwidth and loopdesign::phase_margin, with the Tref/2 sampling delay, N = 16, Kvco = 10.7 GHz/V and Icp = 36 µA at tt. The trim holds Icp·Kvco except for Iu, which follows 1/rscale, so Icp is taken as 36 µA/rscale times the gain error.

| rscale = cscale | Gain | fc (MHz) | fc/fz | Bandwidth (MHz) | Phase margin (°) |
|---|---|---|---|---|---|
| 0.8 | 0.8 | 6.23 | 2.14 | 9.16 | 58.7 |
| 0.8 | 1.2 | 8.90 | 3.06 | 13.13 | 63.0 |
| 1.0 | 0.8 | 5.91 | 3.18 | 8.48 | 64.8 |
| 1.0 | 1.0 | 7.26 | 3.90 | 10.51 | 66.1 |
| 1.0 | 1.2 | 8.61 | 4.63 | 12.69 | 66.5 |
| 1.2 | 0.8 | 5.76 | 4.45 | 8.23 | 67.6 |
| 1.2 | 1.2 | 8.45 | 6.54 | 12.77 | 67.1 |

- Every case lies within 8 to 14 MHz and above 55°. The old gain of 30.5 µA gives 7.30 MHz at tt and −20%, and 6.98 MHz at rscale 1.2 and −20%, so it would miss the bandwidth row.
- These are loop-equation figures. The model bench gives the fitted figures at each corner.
