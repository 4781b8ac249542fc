# Crossings of the specification's ranges

`make crossings` (sweeps/crossings.tcl) runs the osc, pump, model and loop benches once at each crossing of process, supply, temperature and passives that the specification's ranges allow, and writes the tables below. The loop bench runs at each crossing at N = 10 and 16. These tables are its output (`tclsh sweeps/crossings.tcl -jobs 3` in a clean tree of commit 0d1414c, the cells with the held-drain feed mirror, beside the wire-load sweep, then `tclsh sweeps/crossings.tcl -run 0` for the table). Range, pump, band, static phase error, spur and power figures are schematic, and bandwidth, phase margin and cold start are model figures fitted to the schematic at that crossing. Model agreement compares the transistor loop with the behavioural loop fitted at that crossing.

| Case | Devices | Supply (V) | Temperature (°C) | rscale, cscale |
|---|---|---|---|---|
| slow_cold | ss | 0.665 | −40 | 1.2 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 |
| slow_passive_low | ss | 0.665 | 125 | 0.8 |
| fast_passive_high | ff | 0.735 | −40 | 1.2 |
| fast_hot_high | ff | 0.735 | 125 | 0.8 |

## What the crossings found

On the cells with the held-drain feed mirror (VCO feed mirror with held drains, in these notes):

- Every row of the specification holds at every crossing but model_agreement at fast with passives at 1.2, 67.79 and 59.66% at N = 10 and 16 against 20. There the transistor loop settles in 100 and 95 ns and the model in 275 and 272.5 ns. In the first cycles after the release the pump moved vctrl by 0.03 mV where it moves it by 0.5 mV at tt. Both runs released the detector at 38 to 40 ns, with the sinking booster still rising by 0.43 mV/ns, 8.6 mV over the 8 cycles that the release rule allows 10 mV in. That is the mechanism of the cold release (doc/notes/loop-cold-release.md). The held loop on the new converter steadies sooner, so the release comes earlier. The oscillator there answers a 2 mV step on vctrl within the first cycle, with the cascodes and without (hand deck). The loop bench at the CI corners releases with 6.3 to 8.1 mV of sinking-booster movement over those cycles and agrees within 6.3%. signoff/pending lists the crossing.
- On scratch copies of commit bbc180f whose release rule allows 4 mV in place of 10, the loop bench (`signoff sim`, four runs side by side) gave at that crossing at N = 10 a release at 108.3 ns and model_agreement 9.93%, and at tt, ss and ff releases at 77.4, 79.5 and 83.5 ns and 6.10, 1.44 and 3.42% (6.24, 5.00 and 4.25% in the CI run of 512de9f). The static phase error with 3σ mismatch stayed within 0.01 ps of that run. Those three runs took 1283, 1001 and 1320 CPU-s against 1123, 781 and 1078 in CI, beside each other rather than in a whole run. The product keeps the 10 mV rule until a whole CI run has been made with the new one.
- supply_pushing is 0.026 to 0.195 GHz/V at every crossing, against 1.119 GHz/V on the old mirror. The largest is at slow with passives at 0.8, at 6.4 GHz with the low supply stepping down (0.122 stepping up), and it is over the plan's 0.15 GHz/V goal there, which the project's row supply_pushing_target sets at tt, ss and ff only. signoff/pending lists it.
- The least band overlap is 68.66% at slow cold. The ceiling is 14.35 GHz at slow cold and 27.8 GHz at fast hot high, and the dividers count it with no miscount.

On the quieter loop's cells before the held drains (the feed converter's 1:1 mirror, filter and pump at four times, `make crossings JOBS=3` on a clean clone of commit 9c98f1c):

- Every row of the specification holds at every crossing. The least band overlap is 71.9% at slow cold, the least phase margin 61.7° at slow with passives at 0.8, and the largest bandwidth 12.49 MHz at fast hot high.
- The static phase error is largest at fast with passives at 1.2, 9.24 and 9.25 ps at N = 10 and 16 against 15, where the earlier cells gave 12.94 and 13.12 ps. Model agreement is largest there too, 11.27 and 11.52%.
- The ring's ceiling is 14.3 GHz at slow cold and 27.8 GHz at fast hot high, and the integer dividers count it with no miscount.
- The project's row supply_pushing (1.0 GHz/V, set at tt, ss and ff) is outside at slow with passives at 0.8, 1.119 GHz/V (osc bench at that crossing, schematic). The other crossings give 0.062 to 0.398 GHz/V. The crossing table holds the specification's rows only, so this figure is not in it, and signoff/pending lists it.

On the earlier cells:

- Before the mends, band 0 reached only 6.05 GHz at slow cold, and band 15 started at 4.34 and 4.69 GHz at fast hot. We widened the bands and moved the converter's temperature drift (doc/notes/vco-range-temperature.md).
- Before the mends, pump mismatch was 3.37% at fast, 0.735 V, 125 °C, where the sinking sources lost their headroom. The sinking stacks are now four high (doc/notes/pump-sink-headroom.md).
- After the mends every row holds at every crossing. At slow cold the pump bench first stopped in its mismatch run, where the seed 13 detector transient found no initial operating point. The cause was the solver, not the circuit, and each seed now starts from the nominal operating point (doc/notes/pump-mismatch-start.md).
- With the amplifier-fed converter the model bench first stopped at slow cold, where its 2.5 ns oscillator runs read a band at 0.25 V high while the amplifier was still settling, and the band's fitted curve missed that point by more than 1%. The oscillator runs now read edges from 2 ns (Oscillator drift after calibration, in these notes).
- The transistor loop first departed from the model at both −40 °C crossings, by 104.38 and 112.14% at slow cold and about 52% at fast with passives at 1.2, while the three crossings at 125 °C agreed within 5%. The bench released the detector before the pump's sinking booster had come up from the supply ramp (doc/notes/loop-cold-release.md). With the release waiting for the boosters, every loop run locks with no slip and agrees within 9.32%. The static phase error is largest at fast with passives at 1.2, 12.94 and 13.12 ps against 15.
- The least band overlap is now 71.7%. The ceiling reaches 27.8 GHz at fast hot high, and the dividers count it with no miscount.

## Tables

The tables are the sweep's output as written, generated by sweeps/crossings.tcl.

| Case | Conditions | Row | Limit | Unit | Value | Margin | Status |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, temp=-40 | range_bottom | ≤ 4.0 | GHz | 1.375 | 2.625 | met |
| slow_cold | ss, temp=-40 | range_top | ≥ 6.4 | GHz | 8.943 | 2.543 | met |
| slow_cold | ss, temp=-40 | band_overlap | ≥ 20.0 | % | 68.66 | 48.66 | met |
| slow_cold | ss, temp=-40 | supply_pushing | ≤ 1.0 | GHz/V | 0.1006 | 0.8994 | met |
| slow_cold | ss, temp=-40 | supply_pushing_target | ≤ 0.15 | GHz/V | 0.1006 | 0.0494 | met |
| slow_cold | ss, temp=-40 | pump_mismatch | ≤ 3.0 | % | 0.034 | 2.966 | met |
| slow_cold | ss, temp=-40 | mismatch_offset | ≤ 15.0 | ps | 3.791 | 11.21 | met |
| slow_cold | ss, temp=-40 | bandwidth | 8.0 to 14.0 | MHz | 9.942 | 1.942 | met |
| slow_cold | ss, temp=-40 | phase_margin | ≥ 55.0 | deg | 67.68 | 12.68 | met |
| slow_cold | ss, temp=-40 | cold_start | ≤ 5.0 | us | 3.895 | 1.105 | met |
| slow_cold | ss, temp=-40, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=10 | static_phase_error | ≤ 15.0 | ps | 4.037 | 10.96 | met |
| slow_cold | ss, temp=-40, n=10 | reference_spur | ≤ -32.0 | dBc | -61.22 | 29.22 | met |
| slow_cold | ss, temp=-40, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -61.22 | 26.22 | met |
| slow_cold | ss, temp=-40, n=10 | power | ≤ 20.0 | mW | 5.364 | 14.64 | met |
| slow_cold | ss, temp=-40, n=10 | model_agreement | ≤ 20.0 | % | 4.1 | 15.9 | met |
| slow_cold | ss, temp=-40, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=16 | static_phase_error | ≤ 15.0 | ps | 4.331 | 10.67 | met |
| slow_cold | ss, temp=-40, n=16 | reference_spur | ≤ -32.0 | dBc | -55.88 | 23.88 | met |
| slow_cold | ss, temp=-40, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -55.88 | 20.88 | met |
| slow_cold | ss, temp=-40, n=16 | power | ≤ 20.0 | mW | 5.99 | 14.01 | met |
| slow_cold | ss, temp=-40, n=16 | model_agreement | ≤ 20.0 | % | 3.58 | 16.42 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.079 | 0.921 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_top | ≥ 6.4 | GHz | 16.16 | 9.758 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | band_overlap | ≥ 20.0 | % | 74.57 | 54.57 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | supply_pushing | ≤ 1.0 | GHz/V | 0.026 | 0.974 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | supply_pushing_target | ≤ 0.15 | GHz/V | 0.026 | 0.124 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.326 | 2.674 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | mismatch_offset | ≤ 15.0 | ps | 3.242 | 11.76 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 11.97 | 2.025 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | phase_margin | ≥ 55.0 | deg | 61.78 | 6.78 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | cold_start | ≤ 5.0 | us | 3.895 | 1.105 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | static_phase_error | ≤ 15.0 | ps | 4.774 | 10.23 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | reference_spur | ≤ -32.0 | dBc | -53.82 | 21.82 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -53.82 | 18.82 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | power | ≤ 20.0 | mW | 6.92 | 13.08 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | model_agreement | ≤ 20.0 | % | 2.45 | 17.55 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | static_phase_error | ≤ 15.0 | ps | 5.553 | 9.447 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | reference_spur | ≤ -32.0 | dBc | -52.2 | 20.2 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -52.2 | 17.2 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | power | ≤ 20.0 | mW | 7.856 | 12.14 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | model_agreement | ≤ 20.0 | % | 4.96 | 15.04 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_bottom | ≤ 4.0 | GHz | 2.671 | 1.329 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_top | ≥ 6.4 | GHz | 14.09 | 7.691 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | band_overlap | ≥ 20.0 | % | 72.84 | 52.84 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | supply_pushing | ≤ 1.0 | GHz/V | 0.1947 | 0.8053 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | supply_pushing_target | ≤ 0.15 | GHz/V | 0.1947 | -0.0447 | missed |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | pump_mismatch | ≤ 3.0 | % | 0.419 | 2.581 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | mismatch_offset | ≤ 15.0 | ps | 4.18 | 10.82 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | bandwidth | 8.0 to 14.0 | MHz | 11.72 | 2.284 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | phase_margin | ≥ 55.0 | deg | 61.66 | 6.66 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | cold_start | ≤ 5.0 | us | 3.895 | 1.105 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | static_phase_error | ≤ 15.0 | ps | 6.963 | 8.037 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | reference_spur | ≤ -32.0 | dBc | -55.38 | 23.38 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -55.38 | 20.38 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | power | ≤ 20.0 | mW | 6.87 | 13.13 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | model_agreement | ≤ 20.0 | % | 2.44 | 17.56 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | static_phase_error | ≤ 15.0 | ps | 6.467 | 8.533 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | reference_spur | ≤ -32.0 | dBc | -50.29 | 18.29 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -50.29 | 15.29 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | power | ≤ 20.0 | mW | 7.497 | 12.5 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | model_agreement | ≤ 20.0 | % | 2.18 | 17.82 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_bottom | ≤ 4.0 | GHz | 1.509 | 2.491 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_top | ≥ 6.4 | GHz | 9.738 | 3.338 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | band_overlap | ≥ 20.0 | % | 70.34 | 50.34 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | supply_pushing | ≤ 1.0 | GHz/V | 0.1357 | 0.8643 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | supply_pushing_target | ≤ 0.15 | GHz/V | 0.1357 | 0.0143 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | pump_mismatch | ≤ 3.0 | % | 0.04 | 2.96 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | mismatch_offset | ≤ 15.0 | ps | 2.881 | 12.12 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | bandwidth | 8.0 to 14.0 | MHz | 10.22 | 2.218 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | phase_margin | ≥ 55.0 | deg | 67.62 | 12.62 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | cold_start | ≤ 5.0 | us | 3.895 | 1.105 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | static_phase_error | ≤ 15.0 | ps | 7.199 | 7.801 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | reference_spur | ≤ -32.0 | dBc | -58.19 | 26.19 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -58.19 | 23.19 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | power | ≤ 20.0 | mW | 7.552 | 12.45 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | model_agreement | ≤ 20.0 | % | 67.79 | -47.79 | missed |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | static_phase_error | ≤ 15.0 | ps | 7.224 | 7.776 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | reference_spur | ≤ -32.0 | dBc | -56.31 | 24.31 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -56.31 | 21.31 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | power | ≤ 20.0 | mW | 8.022 | 11.98 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | model_agreement | ≤ 20.0 | % | 59.66 | -39.66 | missed |
| fast_hot_high | ff, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.081 | 0.919 | met |
| fast_hot_high | ff, temp=125 | range_top | ≥ 6.4 | GHz | 16.15 | 9.748 | met |
| fast_hot_high | ff, temp=125 | band_overlap | ≥ 20.0 | % | 74.42 | 54.42 | met |
| fast_hot_high | ff, temp=125 | supply_pushing | ≤ 1.0 | GHz/V | 0.0263 | 0.9737 | met |
| fast_hot_high | ff, temp=125 | supply_pushing_target | ≤ 0.15 | GHz/V | 0.0263 | 0.1237 | met |
| fast_hot_high | ff, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.242 | 2.758 | met |
| fast_hot_high | ff, temp=125 | mismatch_offset | ≤ 15.0 | ps | 2.691 | 12.31 | met |
| fast_hot_high | ff, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 12.23 | 1.769 | met |
| fast_hot_high | ff, temp=125 | phase_margin | ≥ 55.0 | deg | 61.75 | 6.75 | met |
| fast_hot_high | ff, temp=125 | cold_start | ≤ 5.0 | us | 3.895 | 1.105 | met |
| fast_hot_high | ff, temp=125, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=10 | static_phase_error | ≤ 15.0 | ps | 4.883 | 10.12 | met |
| fast_hot_high | ff, temp=125, n=10 | reference_spur | ≤ -32.0 | dBc | -53.98 | 21.98 | met |
| fast_hot_high | ff, temp=125, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -53.98 | 18.98 | met |
| fast_hot_high | ff, temp=125, n=10 | power | ≤ 20.0 | mW | 7.996 | 12 | met |
| fast_hot_high | ff, temp=125, n=10 | model_agreement | ≤ 20.0 | % | 3.95 | 16.05 | met |
| fast_hot_high | ff, temp=125, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=16 | static_phase_error | ≤ 15.0 | ps | 5.908 | 9.092 | met |
| fast_hot_high | ff, temp=125, n=16 | reference_spur | ≤ -32.0 | dBc | -52.43 | 20.43 | met |
| fast_hot_high | ff, temp=125, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -52.43 | 17.43 | met |
| fast_hot_high | ff, temp=125, n=16 | power | ≤ 20.0 | mW | 9.545 | 10.46 | met |
| fast_hot_high | ff, temp=125, n=16 | model_agreement | ≤ 20.0 | % | 8.59 | 11.41 | met |

| Case | Figure | Value |
|---|---|---|
| slow_cold | osc.ceiling_ghz | 14.352 |
| slow_cold | osc.divider_miscounts | 0 |
| slow_cold | osc.kvco_ghz_per_v | 15.5651 |
| slow_cold | pump.detector_offset_ps | 3.203 |
| slow_cold | pump.pulse_up_ps | 32.03 |
| slow_cold | mismatch.offset_3sigma_ps | 3.791 |
| slow_cold | model.gain_error_3sigma_pct | 11.31 |
| slow_cold | model.preset_tau_ns | 5.438 |
| slow_cold | loop.band n=10 | 5 |
| slow_cold | loop.band n=16 | 1 |
| slow_cold | loop.trim n=10 | 9 |
| slow_cold | loop.trim n=16 | 10 |
| slow_cold | loop.kvco_ghz_per_v n=10 | 10.3776 |
| slow_cold | loop.kvco_ghz_per_v n=16 | 15.5651 |
| slow_cold | loop.settle_ns n=10 | 227.5 |
| slow_cold | loop.settle_ns n=16 | 242.5 |
| slow_cold | loop.model_settle_ns n=10 | 282.5 |
| slow_cold | loop.model_settle_ns n=16 | 285.0 |
| fast_hot_low | osc.ceiling_ghz | 24.849 |
| fast_hot_low | osc.divider_miscounts | 0 |
| fast_hot_low | osc.kvco_ghz_per_v | 16.3719 |
| fast_hot_low | pump.detector_offset_ps | 0.313 |
| fast_hot_low | pump.pulse_up_ps | 29.09 |
| fast_hot_low | mismatch.offset_3sigma_ps | 3.242 |
| fast_hot_low | model.gain_error_3sigma_pct | 8.85 |
| fast_hot_low | model.preset_tau_ns | 4.093 |
| fast_hot_low | loop.band n=10 | 15 |
| fast_hot_low | loop.band n=16 | 8 |
| fast_hot_low | loop.trim n=10 | 9 |
| fast_hot_low | loop.trim n=16 | 9 |
| fast_hot_low | loop.kvco_ghz_per_v n=10 | 10.6606 |
| fast_hot_low | loop.kvco_ghz_per_v n=16 | 16.3719 |
| fast_hot_low | loop.settle_ns n=10 | 147.5 |
| fast_hot_low | loop.settle_ns n=16 | 182.5 |
| fast_hot_low | loop.model_settle_ns n=10 | 167.5 |
| fast_hot_low | loop.model_settle_ns n=16 | 172.5 |
| slow_passive_low | osc.ceiling_ghz | 17.200 |
| slow_passive_low | osc.divider_miscounts | 0 |
| slow_passive_low | osc.kvco_ghz_per_v | 14.2607 |
| slow_passive_low | pump.detector_offset_ps | 3.392 |
| slow_passive_low | pump.pulse_up_ps | 37.75 |
| slow_passive_low | mismatch.offset_3sigma_ps | 4.180 |
| slow_passive_low | model.gain_error_3sigma_pct | 8.90 |
| slow_passive_low | model.preset_tau_ns | 3.612 |
| slow_passive_low | loop.band n=10 | 13 |
| slow_passive_low | loop.band n=16 | 6 |
| slow_passive_low | loop.trim n=10 | 10 |
| slow_passive_low | loop.trim n=16 | 10 |
| slow_passive_low | loop.kvco_ghz_per_v n=10 | 10.0475 |
| slow_passive_low | loop.kvco_ghz_per_v n=16 | 16.2985 |
| slow_passive_low | loop.settle_ns n=10 | 155.0 |
| slow_passive_low | loop.settle_ns n=16 | 155.0 |
| slow_passive_low | loop.model_settle_ns n=10 | 175.0 |
| slow_passive_low | loop.model_settle_ns n=16 | 172.5 |
| fast_passive_high | osc.ceiling_ghz | 22.248 |
| fast_passive_high | osc.divider_miscounts | 0 |
| fast_passive_high | osc.kvco_ghz_per_v | 15.3191 |
| fast_passive_high | pump.detector_offset_ps | -1.519 |
| fast_passive_high | pump.pulse_up_ps | 22.69 |
| fast_passive_high | mismatch.offset_3sigma_ps | 2.881 |
| fast_passive_high | model.gain_error_3sigma_pct | 10.84 |
| fast_passive_high | model.preset_tau_ns | 4.045 |
| fast_passive_high | loop.band n=10 | 7 |
| fast_passive_high | loop.band n=16 | 2 |
| fast_passive_high | loop.trim n=10 | 8 |
| fast_passive_high | loop.trim n=16 | 8 |
| fast_passive_high | loop.kvco_ghz_per_v n=10 | 9.5958 |
| fast_passive_high | loop.kvco_ghz_per_v n=16 | 15.3191 |
| fast_passive_high | loop.settle_ns n=10 | 100.0 |
| fast_passive_high | loop.settle_ns n=16 | 95.0 |
| fast_passive_high | loop.model_settle_ns n=10 | 275.0 |
| fast_passive_high | loop.model_settle_ns n=16 | 272.5 |
| fast_hot_high | osc.ceiling_ghz | 27.817 |
| fast_hot_high | osc.divider_miscounts | 0 |
| fast_hot_high | osc.kvco_ghz_per_v | 16.3413 |
| fast_hot_high | pump.detector_offset_ps | -0.253 |
| fast_hot_high | pump.pulse_up_ps | 26.63 |
| fast_hot_high | mismatch.offset_3sigma_ps | 2.691 |
| fast_hot_high | model.gain_error_3sigma_pct | 8.29 |
| fast_hot_high | model.preset_tau_ns | 3.883 |
| fast_hot_high | loop.band n=10 | 15 |
| fast_hot_high | loop.band n=16 | 9 |
| fast_hot_high | loop.trim n=10 | 7 |
| fast_hot_high | loop.trim n=16 | 10 |
| fast_hot_high | loop.kvco_ghz_per_v n=10 | 10.6423 |
| fast_hot_high | loop.kvco_ghz_per_v n=16 | 14.6798 |
| fast_hot_high | loop.settle_ns n=10 | 142.5 |
| fast_hot_high | loop.settle_ns n=16 | 260.0 |
| fast_hot_high | loop.model_settle_ns n=10 | 165.0 |
| fast_hot_high | loop.model_settle_ns n=16 | 167.5 |
