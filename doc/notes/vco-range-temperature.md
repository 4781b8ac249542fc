# Oscillator range over temperature

The osc bench met its range rows at tt, ss and ff, but missed them at the crossings of the specification's ranges (schematic).

- Slow devices, 0.665 V, −40 °C: band 0 reached only 6.046 GHz at 0.45 V. The bench then stopped in its fine sweep, since 6.4 GHz lay outside every band.
- Fast devices, 125 °C: band 15 started at 4.344 GHz at 0.25 V with 0.665 V, and at 4.688 GHz with 0.735 V.

## Cause

The converter's current at a fixed control rises with temperature, and the ring follows it. We probed band 0 at 0.35 V at tt from −40 to 125 °C (design deck, schematic).

| Figure | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| Nvin gate-source voltage (V) | 0.212 | 0.181 | 0.131 |
| Current in Rdegen (mA) | 0.307 | 0.377 | 0.488 |
| Current in Rfixed (mA) | 0.398 | 0.418 | 0.452 |
| ring_feed (V) | 0.368 | 0.364 | 0.356 |
| Frequency (GHz) | 7.11 | 8.19 | 10.00 |

- Nvin runs in weak inversion at 60 to 100 nA a fin, where its gate-source voltage falls by about 0.5 mV/K. Over the temperature range that shifts the control by about 80 mV, 40% of the 0.25 to 0.45 V range.
- The floor current in Rfixed rises too, since the mirror's source-gate voltage falls.
- The ring itself moves only 3% for a given current.

The reference current then rises by 41 to 46% from −40 to 125 °C at each process corner, more than process and supply move it (26%). Together with the passive spread, band 0 at 0.45 V slow and cold had to exceed band 15 at 0.25 V fast and hot by 6.75/3.8 = 1.78 to keep a 5% margin at both ends. The old bank gave 6.046/4.688 = 1.29.

## Why not the bank alone

A 4-bit binary bank gives about 1 + 15 s from band 0 to band 15, for a top step s. With the old converter the hot band spans only 21 to 23%, and the top step can't grow much before the overlap falls under 30%. A design deck with the bank alone changed (320 fF fixed, 140 fF unit) gave 6.924 GHz and 3.765 GHz, with 40% overlap at fast and hot. That leaves under 1% against the 3.8 GHz aim.

## Why not a converter with less drift

- The drift is Nvin's gate-source voltage. Near its zero-temperature-coefficient density (about 14 µA a fin, 0.45 V at tt) Nvin would need a control above 0.45 V.
- Every resistor we could add from mirror_gate, degen or ring_feed to a rail either adds a current that rises with temperature or takes away one that falls with it. Both make the drift worse.

So we kept the converter as it is and gave Nvin a larger share of the current, which widens the spans.

## Fix

| Part | Before | After |
|---|---|---|
| Cfix, each ring node | 405 fF | 320 fF |
| Bank unit capacitor | 98 fF | 150 fF |
| Bank unit switch | 80 fins | 122 fins, still 7 ps |
| Rdegen | 450 Ω | 340 Ω |
| Rfixed | 940 Ω | 1200 Ω |

The reference current at 0.35 V and tt stays at 0.80 mA (0.795 before, 0.806 after).

## Results

osc bench, schematic. The crossing runs are `signoff sim signoff/eislock.toml osc --corner C --at ...`, with `--at temp=-40` (slow, cold), `--at vdd=0.665 --at temp=125` and `--at temp=125` (fast, hot), and `--at rscale=R --at cscale=R` (passives against devices). Before: current main. After: this cell.

| Condition | Band 0 at 0.45 V (GHz) | Band 15 at 0.25 V (GHz) | Least overlap (%) | Ceiling (GHz) |
|---|---|---|---|---|
| tt | 9.458 → 11.158 | 2.266 → 1.629 | 61.1 → 52.3 | 10.94 → 13.27 |
| ss | 8.010 → 9.618 | 1.955 → 1.472 | 54.8 → 45.7 | 8.67 → 10.56 |
| ff | 12.112 → 13.915 | 3.044 → 2.127 | 67.3 → 60.2 | 14.86 → 17.75 |
| ss, −40 °C | 6.046 → 7.297 | 1.209 → 1.044 | 63.9 → 47.1 | 7.11 → 8.85 |
| ff, 0.665 V, 125 °C | 14.708 → 17.022 | 4.344 → 3.264 | 60.8 → 52.4 | 15.74 → 18.44 |
| ff, 125 °C | 15.574 → 17.861 | 4.688 → 3.487 | 59.0 → 50.8 | 17.42 → 20.39 |
| ss, passives 0.8 | 12.431 → 14.451 | 3.507 → 2.588 | 63.1 → 56.3 | 13.21 → 15.48 |
| ff, passives 1.2 | 7.378 → 8.736 | 1.627 → 1.124 | 60.2 → 50.7 | 9.21 → 11.39 |

- The dividers count every cycle at the ceiling in every run. The highest ceiling is 20.39 GHz, fast and hot at 0.735 V.
- Some before figures come from other runs. The ceilings at tt, ss and ff and at slow and cold come from the design deck with the bench's own ceiling run. The bench stopped before its ceiling at slow and cold, so we took that ceiling (7.11 GHz, counts right at M = 5 to 8) and the overlap from the same run's band waveforms.
- The least band span is now 27.6% (fast, hot, 0.735 V), up from 21.5%. It is 40.7% at tt.
- The top step is 20.8% at tt, 25.2% slow and cold, 14.9% fast and hot. It was 12.3% at tt. The bank no longer keeps the 14% top step of the first plan. The overlap is at least 45% instead.

## Other effects

| Figure | Before | After |
|---|---|---|
| Kvco near 6.4 GHz, tt, ss, ff (GHz/V) | 10.81, 8.45, 12.08 | 14.45, 10.93, 15.91 |
| Oscillator cell current at 6.4 GHz, tt (mA) | 7.01 | 7.19 |

The current at 6.4 GHz comes from a design deck at the band and control of each bench's fine sweep (band 2, 0.335 V before and 0.343 V after), schematic.

Wider hot spans raise the trim's count difference at ss, where the trim reached its top code at every N before (model bench at ss, fitted to schematic block runs).

| Model at ss, N = 10 to 16 | Before | After |
|---|---|---|
| Trim code | 31, 31, 31, 31 | 17, 18, 18, 18 |
| Bandwidth (MHz) | 10.38 to 11.16 | 11.23 to 11.39 |
| Phase margin (deg) | 67.5 to 67.7 | 67.47 to 67.51 |
| Cold start (µs) | 3.255 to 3.290 | 3.255 |

The model now picks bands 4, 3, 2 and 1 at ss.

The wider cold spans lower the codes. From the osc bench slopes and the preset levels we expect codes near 11 to 13 slow and cold and near 7 to 8 with fast devices, inside 0 to 31. The model was not run at tt, ff or the crossings.

## Hazard in the short sweep runs

The sweep's 4 ns runs read a slow band high, because the first periods after the supply ramp are short. For band 15 at 0.25 V, slow and cold, a 12 ns design-deck run settles at a 1.223 ns period (0.818 GHz). The 4 ns bench run reads 1.044 GHz. The old cell read 1.209 GHz in 4 ns and 1.201 GHz in 12 ns. This affects only the slow bands at slow corners, far from the 4.0 GHz row.

## Later

The ring's own drift was later measured apart from the converter. With the converter's current held flat, the ring at a fixed current ran 13% faster in band 0 and 24% faster in band 15 from −40 to 125 °C, not 3%. The probe above held the reference current, so it did not separate the ring. The converter was then replaced (Oscillator drift after calibration, in these notes).
