# Oscillator drift after calibration

The loop calibrates its band and trim once, and the die may then move across −40 to 125 °C. The oscillator must therefore give nearly the same frequency at a given band and control at every temperature. The old converter did not: its input device ran in weak inversion, and its current at a given control rose 41 to 46% over the range (doc/notes/vco-range-temperature.md). At tt, band 2 at 0.25 V ran at 4.07, 5.08 and 6.93 GHz at −40, 25 and 125 °C, and a part calibrated cold needed 0.139 V once hot.

## Choice

We force the control across ideal resistors with a local loop, so the converter's current no longer depends on a gate-source voltage. The other way, a slow centring path that pulls the control back to the middle, keeps the drifting converter and adds a second loop whose own range must cover the whole 45% drift. It also leaves the loop's gain moving with temperature. The forced resistor removes the cause. The converter grows from 5 to 18 transistors, 8 of them the band bits' inverters.

## Converter

- A five-device amplifier (Nina, Ninb, Npa, Npb, Rtail) drives the common gate amp_out of the 1:4 reference Npref and the ring feed Npout. Npref's drain, sense, carries the resistors to ground, and the amplifier holds sense at vctrl.
- The resistors are a base resistor and four binary branches, one for each band bit, switched off by that bit. Band 15 keeps 70% of band 0's current. With the current steps the bank's unit falls from 150 to 38 fF, and the band steps near the targets are 8 to 13% instead of 20%.
- Rtail feeds the pair from the control itself, so there is no bias to start. At 0.25 V and −40 °C its tail still sits about 30 mV above ground.

## The ring's own drift

With a converter flat to 0.1% (6.355, 6.356 and 6.358 mA at −40, 25 and 125 °C, tt, 0.35 V, ring_feed held at 0.36 V), the ring at a fixed current still ran 13% faster from −40 to 125 °C in band 0 and 24% faster in band 15 (design deck, schematic, ring devices of 2400 fins). The old note's 3% did not hold once the ring was measured alone at a fixed current. The ring's feed voltage falls with temperature at a fixed current, by about 40 mV in band 0, and more steeply at the lower currents of the slow bands.

We took the drift out in two steps.

- Ring devices of 700 fins instead of 2400 run the inverters nearer their zero-temperature-coefficient density. The fixed capacitor falls from 320 to 200 fF to keep the frequency.
- Ninb has 8 times the fins of Nina, so sense sits below vctrl by n kT/q ln 8, about 70 mV at 25 °C. The offset is proportional to absolute temperature and takes about 4% of current back from −40 to 125 °C. It also widens each band's span to 50 to 60%.

## Start-up and stability

A first cut with a 1:8 mirror, Ninb of 9600 fins and a 1 kΩ tail slewed amp_out too slowly and rang. At tt, −40 °C, band 5 and 0.25 V, sense rang at about 2 GHz for 3 ns after the supply ramp. Short runs there read up to 8% low (band 15 at 0.25 V, 4 ns against 10 ns), and the drift bench's cubic missed its 0.25 V point by more than 1%. The sense node's pole, set by Ninb's gate and the sense resistance, sat near the local loop's crossover. We halved the sense resistance with a 1:4 mirror, halved Ninb and Nina to 4800 and 600 fins at the same ratio, and halved the tail resistor. sense then settles within 1 ns without ringing there.

At slow devices, −40 °C and 0.25 V the amplifier's tail carries only about 56 µA, and sense takes 2.5 ns after the supply ramp to settle. The model bench at the slow cold crossing then stopped on a cubic that missed its 0.25 V point by more than 1%. A design deck there read band 1 at 0.25 V 2.9% high in a 2.5 ns run (4.619 against 4.487 GHz in 12 ns). The oscillator runs now read edges from 2 ns instead of 1 ns, the short runs of the model and drift benches last 3.5 ns and the osc bench's runs 5 ns. At that point the 3.5 ns run reads within 0.1% of a 10 ns run.

## Results

Design deck, schematic, at each corner's own supply and passives, 4 ns runs read after 1.5 ns. Frequency in GHz at 0.35 V.

| Corner | Band | −40 °C | 25 °C | 125 °C |
|---|---|---|---|---|
| tt | 0 | 9.640 | 9.564 | 9.592 |
| tt | 7 | 4.753 | 4.756 | 4.849 |
| tt | 15 | 2.694 | 2.714 | 2.810 |
| ss | 0 | 7.198 | 7.103 | 7.082 |
| ss | 7 | 3.398 | 3.382 | 3.425 |
| ss | 15 | 1.886 | 1.893 | 1.946 |
| ff | 0 | 13.307 | 13.230 | 13.285 |
| ff | 7 | 6.967 | 6.987 | 7.138 |
| ff | 15 | 4.053 | 4.092 | 4.251 |

- From −40 to 125 °C a band now moves by −3.4 to +8.2% at 0.27 to 0.43 V. The largest moves are at the slow bands and the low control, where the ring's current is least. In mV at the band's own slope that is at most 23 mV (ff, band 15, 0.27 V) and at most 16 mV at 0.35 V.
- The drift bench judges the same thing at every N, both supply ends and the three calibration temperatures. With this cell (`signoff sim signoff/eislock.toml drift --corner C` on commit 17ca2d9, schematic, bandwidth and phase margin from the loop equations) every one of the 72 cases at each corner holds.

| Corner | drift_margin_mv | Bandwidth at drifted lock points (MHz) | Least phase margin (deg) |
|---|---|---|---|
| tt | 60.6 | 10.09 to 11.68 | 65.9 |
| ss | 60.0 | 9.73 to 12.14 | 67.3 |
| ff | 58.7 | 10.68 to 12.53 | 60.9 |

- Every lock point lies between 0.309 and 0.387 V. The least margins are at 0.665 V: tt, N = 10 in band 8 (0.311 V at 125 °C after a cold calibration), ss, N = 16 in band 0 (0.310 V at −40 °C), and ff, N = 12 in band 11 (0.309 V at 125 °C after a cold calibration).
- The old cell gave −145.1, −144.8 and −138.4 mV on the same bench, with 40, 36 and 38 of 72 cases failing.

## Band budget

Near each target the lock point at calibration sits within half a band step plus the search's count error of the middle level, and the drift adds to it. The largest step near a target is the top step at ss, where 6.4 GHz falls between bands 0 and 1. There half the step of 13.8% is 25 mV at band 0's slope of 2.75 /V, one count of 64 is 1.56% or 5.7 mV, and band 0 drifts by at most 15 mV between 0.27 and 0.43 V. That is 46 mV against the 62 mV that the middle level at ss and ff leaves to 0.27 and 0.43 V. The slower bands have smaller steps and steeper relative slopes, and their larger drift stays under 20 mV at 0.35 V.

## Other effects

`signoff sim` of each bench at tt, ss and ff on commit 17ca2d9 (schematic, model figures fitted to it, jitter an estimate). Before: the signoff run of commit fec1af6.

| Figure | tt | ss | ff |
|---|---|---|---|
| Least band span (%) | 40.7 → 53.9 | 31.1 → 50.5 | 46.4 → 56.4 |
| Top step (%) | 20.8 → 13.0 | 19.5 → 13.8 | 18.7 → 11.7 |
| Lowest band at 0.25 V, highest at 0.45 V (GHz) | 1.63, 11.16 → 1.89, 12.02 | 1.47, 9.62 → 1.39, 8.74 | 2.13, 13.91 → 2.77, 16.94 |
| Kvco near 6.4 GHz (GHz/V) | 14.45 → 17.04 | 10.93 → 15.58 | 15.91 → 19.42 |
| Trim code at N = 10 to 16 | 13, 11, 12, 12 → 5, 6, 6, 7 | 17, 18, 18, 18 → 8, 8, 9, 7 | 9, 8, 10, 8 → 3, 4, 5, 5 |
| Bandwidth after trim (MHz) | 10.75 to 11.05 → 10.64 to 10.80 | 11.22 to 11.37 → 10.64 to 11.51 | 11.31 to 11.51 → 11.21 to 11.43 |
| Ring ceiling (GHz), divider miscounts | 13.27, 0 → 20.12, 0 | 10.56, 0 → 12.96, 0 | 17.75, 0 → 31.05, 0 |

- In the transistor loop of the signoff run of `.ci/run` on commit 7e7bb4c (schematic) the supply power at tt and 6.4 GHz falls from 5.67 to 4.23 mW, of which the oscillator cell takes 3.60 mW in the held loop. Static phase error is 8.31, 8.35 and 8.61 ps at tt, ss and ff, and the model agrees with the transistors within 5.20, 10.44 and 7.55%.
- The ceiling at ff rises to 31 GHz, since the amplifier drives Npout fully on when vctrl is at the supply. The dividers count every cycle there.
- The jitter estimate at ss rises from 1.62 to 2.13 ps (N = 16, worst). The feed gives 1.40 ps and R1 1.52 ps, both in proportion to Kvco, which at ss rose by 43%. The old ss corner ran hot, where the old converter's spans were narrowest, so its Kvco was low for the same reason that the loop drifted.
- We tried a fixed share of the ring current from an 800 Ω resistor between vdd and ring_feed (design deck, resistors 12% higher). It narrowed the spans to 47 to 50%, the floor that ff's old 46.4% sets, and would lower Kvco by about 13%. Its current rises as ring_feed falls with temperature, and the drift at the slow bands grew to 25 mV at 0.35 V. We kept the wider spans and the larger drift margin.
