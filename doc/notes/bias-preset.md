# Preset level and slew

The preset buffer is a two-stage amplifier on the 0.38·vdd tap with a feedback gain of 1, 1.32 or 1.61, set by two 8-fin select switches. The input pair has 128 fins and the NMOS mirror 64 fins with 50 mV of degeneration. The 96-fin NMOS driver sinks the downward steps. The 150-fin PMOS pull-up follows the driver's gate through Cbat (0.5 pF) and takes its quiescent level from a 4-fin diode through Rfloat (2 MΩ), so it idles at 66 to 96 µA and pushes hard on an upward step.

All figures are from design decks of the block alone on the schematic. The levels at tt, ss and ff agree with `bias::levels` run on the header and cells of a pump bench run at that corner to within 0.01 mV.

| Corner | Low | Middle | High | Error (mV) |
|---|---|---|---|---|
| tt | 0.26569 V | 0.35000 V | 0.42708 V | −0.31, 0.00, +0.08 |
| ss | 0.25352 V | 0.33283 V | 0.40543 V | +0.82, +0.33, −0.22 |
| ff | 0.27877 V | 0.36732 V | 0.44834 V | −0.53, −0.18, −0.01 |
| ss, 0.665 V, −40 °C | 0.25238 V | 0.33262 V | 0.40610 V | −0.32, +0.12, +0.45 |
| ff, 0.665 V, 125 °C | 0.25402 V | 0.33291 V | 0.40523 V | +1.32, +0.41, −0.43 |
| ff, 0.735 V, 125 °C | 0.28018 V | 0.36744 V | 0.44749 V | +0.88, −0.06, −0.86 |

The error is against 0.38, 0.50 and 0.61 of the supply. Every level lies inside 0.25 to 0.45 V at every corner and crossing. The tightest are the low level at 0.665 V and −40 °C (2.4 mV above 0.25 V) and the high level at 0.735 V and 125 °C (2.5 mV below 0.45 V).

Level steps go from low to high and back through the preset switch into C1 and C2. The figure is the time until both capacitor nodes stay within 1 mV of the DC level.

| Corner | Low to high | High to low | Block power |
|---|---|---|---|
| tt | 18.1 ns | 12.6 ns | 76 to 83 µW |
| ss | 24.5 ns | 23.3 ns | 66 to 70 µW |
| ff | 10.5 ns | 7.4 ns | 97 to 110 µW |
| ss, 0.665 V, −40 °C | 19.8 ns | 17.6 ns | 49 to 53 µW |
| ff, 0.665 V, 125 °C | 14.5 ns | 11.3 ns | 101 to 109 µW |
| ff, 0.735 V, 125 °C | 14.6 ns | 10.9 ns | 128 to 138 µW |

Mismatch, 32 seeds of delvtrand with a sigma of 0.020/√nfin V on every device of the block: 1σ of the span (high minus low) is 1.01% at tt, 1.09% at ss and 0.95% at ff. The low level moves by 2.7 mV (1σ) and the high level by 4.3 mV.

## Failures met

- Select-switch leakage: at 125 °C the off select switches leak about 1.5 nA a fin into the feedback network and raise the low level. With 32-fin switches the low level rose 4.0 mV at ss and 5.7 mV at ff, 0.665 V, 125 °C. With 8-fin switches it rises 0.8 to 1.3 mV, and their on resistance is taken out of Rsel1 and Rsel0.
- Systematic offset: the first stage has a gain of only 17 to 26 at 125 °C. A 160-fin driver left its gate 12 to 34 mV below the mirror node, which put the high level 1.5 to 2.3 mV low at the hot corners. The 96-fin driver runs at the mirror's density, and the offset is now within ±0.65 mV at every corner and level.
- Slew into the new filter (55.6 pF at ss): a class-A pull-up would need about 430 µA to step 0.15 V in 20 ns. The pull-up now follows the driver through Cbat, so both output devices push during a step and the quiescent current stays near 75 µA.
- Overshoot: with 0.1 pF of compensation the upward step at ss overshot by 4.9 mV at vpreset and took 38 ns to come within 1 mV. With 0.05 pF it takes 24.5 ns. The buffer alone, with the switch open, settles to 1 mV in 1 to 2 ns without ringing at tt, ss and ff.
- Start-up: 0.2 pF on the divider taps once made Iu settle in 160 to 230 ns. The taps now carry 0.05 pF.
