# Crossings of the specification's ranges

`make crossings` (sweeps/crossings.tcl) runs the osc, pump, model and loop benches once at each crossing of process, supply, temperature and passives that the specification's ranges allow, and writes the two tables below. These tables are its output on the amplifier-fed oscillator. The osc and model runs are of commit be37bd5, the pump runs of commit 419ff4c, which holds the same pump, bias and detector cells and pump bench (`tclsh sweeps/crossings.tcl -benches "osc model"`, then `-run 0` for the table). Range, pump and band figures are schematic, bandwidth, phase margin and cold start are model figures fitted to the schematic at that crossing. The transistor loop bench runs at each crossing at N = 10 and 16 and has its own tables below, from `tclsh sweeps/crossings.tcl -benches loop` on commit c35fc0a (schematic, model agreement against the behavioural loop fitted at that crossing). The converter, filter and pump changed for noise after these runs (A quieter loop, in these notes), and the sweep is not yet run on the new cells (signoff/pending).

| Case | Devices | Supply (V) | Temperature (°C) | rscale, cscale |
|---|---|---|---|---|
| slow_cold | ss | 0.665 | −40 | 1.2 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 |
| slow_passive_low | ss | 0.665 | 125 | 0.8 |
| fast_passive_high | ff | 0.735 | −40 | 1.2 |
| fast_hot_high | ff | 0.735 | 125 | 0.8 |

## What the crossings found

- Before the mends, band 0 reached only 6.05 GHz at slow cold, and band 15 started at 4.34 and 4.69 GHz at fast hot. We widened the bands and moved the converter's temperature drift (doc/notes/vco-range-temperature.md).
- Before the mends, pump mismatch was 3.37% at fast, 0.735 V, 125 °C, where the sinking sources lost their headroom. The sinking stacks are now four high (doc/notes/pump-sink-headroom.md).
- After the mends every row holds at every crossing. At slow cold the pump bench first stopped in its mismatch run, where the seed 13 detector transient found no initial operating point. The cause was the solver, not the circuit, and each seed now starts from the nominal operating point (doc/notes/pump-mismatch-start.md).
- With the amplifier-fed converter the model bench first stopped at slow cold, where its 2.5 ns oscillator runs read a band at 0.25 V high while the amplifier was still settling, and the band's fitted curve missed that point by more than 1%. The oscillator runs now read edges from 2 ns (Oscillator drift after calibration, in these notes).
- The transistor loop first departed from the model at both −40 °C crossings, by 104.38 and 112.14% at slow cold and about 52% at fast with passives at 1.2, while the three crossings at 125 °C agreed within 5%. The bench released the detector before the pump's sinking booster had come up from the supply ramp (doc/notes/loop-cold-release.md). With the release waiting for the boosters, every loop run locks with no slip and agrees within 9.32%. The static phase error is largest at fast with passives at 1.2, 12.94 and 13.12 ps against 15.
- The least band overlap is now 71.7%. The ceiling reaches 27.8 GHz at fast hot high, and the dividers count it with no miscount.

## Tables

| Case | Conditions | Row | Limit | Unit | Value | Margin | Status |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, temp=-40 | range_bottom | ≤ 4.0 | GHz | 1.313 | 2.687 | met |
| slow_cold | ss, temp=-40 | range_top | ≥ 6.4 | GHz | 9.091 | 2.691 | met |
| slow_cold | ss, temp=-40 | band_overlap | ≥ 20.0 | % | 71.71 | 51.71 | met |
| slow_cold | ss, temp=-40 | pump_mismatch | ≤ 3.0 | % | 0.033 | 2.967 | met |
| slow_cold | ss, temp=-40 | bandwidth | 8.0 to 14.0 | MHz | 10.24 | 2.239 | met |
| slow_cold | ss, temp=-40 | phase_margin | ≥ 55.0 | deg | 67.65 | 12.65 | met |
| slow_cold | ss, temp=-40 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.025 | 0.9746 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_top | ≥ 6.4 | GHz | 16.39 | 9.993 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | band_overlap | ≥ 20.0 | % | 76.46 | 56.46 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.325 | 2.675 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 12.2 | 1.8 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | phase_margin | ≥ 55.0 | deg | 61.89 | 6.89 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_bottom | ≤ 4.0 | GHz | 2.631 | 1.369 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_top | ≥ 6.4 | GHz | 13.8 | 7.397 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | band_overlap | ≥ 20.0 | % | 73.28 | 53.28 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | pump_mismatch | ≤ 3.0 | % | 0.418 | 2.582 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | bandwidth | 8.0 to 14.0 | MHz | 11.63 | 2.369 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | phase_margin | ≥ 55.0 | deg | 61.69 | 6.69 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_bottom | ≤ 4.0 | GHz | 1.402 | 2.598 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_top | ≥ 6.4 | GHz | 10.13 | 3.728 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | band_overlap | ≥ 20.0 | % | 74.59 | 54.59 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | pump_mismatch | ≤ 3.0 | % | 0.039 | 2.961 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | bandwidth | 8.0 to 14.0 | MHz | 10.37 | 2.37 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | phase_margin | ≥ 55.0 | deg | 67.58 | 12.58 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | cold_start | ≤ 5.0 | us | 3.298 | 1.702 | met |
| fast_hot_high | ff, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.029 | 0.9712 | met |
| fast_hot_high | ff, temp=125 | range_top | ≥ 6.4 | GHz | 16.45 | 10.05 | met |
| fast_hot_high | ff, temp=125 | band_overlap | ≥ 20.0 | % | 76.38 | 56.38 | met |
| fast_hot_high | ff, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.242 | 2.758 | met |
| fast_hot_high | ff, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 12.52 | 1.483 | met |
| fast_hot_high | ff, temp=125 | phase_margin | ≥ 55.0 | deg | 62.04 | 7.04 | met |
| fast_hot_high | ff, temp=125 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |

| Case | Figure | Value |
|---|---|---|
| slow_cold | osc.ceiling_ghz | 14.334 |
| slow_cold | osc.divider_miscounts | 0 |
| slow_cold | osc.kvco_ghz_per_v | 17.3204 |
| slow_cold | pump.detector_offset_ps | 1.289 |
| slow_cold | pump.pulse_up_ps | 28.55 |
| slow_cold | pump.offset_3sigma_ps | 5.834 |
| slow_cold | model.gain_error_3sigma_pct | 15.26 |
| slow_cold | model.preset_tau_ns | 4.012 |
| fast_hot_low | osc.ceiling_ghz | 24.850 |
| fast_hot_low | osc.divider_miscounts | 0 |
| fast_hot_low | osc.kvco_ghz_per_v | 16.4676 |
| fast_hot_low | pump.detector_offset_ps | -0.468 |
| fast_hot_low | pump.pulse_up_ps | 25.54 |
| fast_hot_low | pump.offset_3sigma_ps | 4.508 |
| fast_hot_low | model.gain_error_3sigma_pct | 10.78 |
| fast_hot_low | model.preset_tau_ns | 2.777 |
| slow_passive_low | osc.ceiling_ghz | 17.200 |
| slow_passive_low | osc.divider_miscounts | 0 |
| slow_passive_low | osc.kvco_ghz_per_v | 16.1960 |
| slow_passive_low | pump.detector_offset_ps | 1.921 |
| slow_passive_low | pump.pulse_up_ps | 33.66 |
| slow_passive_low | pump.offset_3sigma_ps | 5.669 |
| slow_passive_low | model.gain_error_3sigma_pct | 10.43 |
| slow_passive_low | model.preset_tau_ns | 3.069 |
| fast_passive_high | osc.ceiling_ghz | 22.288 |
| fast_passive_high | osc.divider_miscounts | 0 |
| fast_passive_high | osc.kvco_ghz_per_v | 18.8200 |
| fast_passive_high | pump.detector_offset_ps | -3.078 |
| fast_passive_high | pump.pulse_up_ps | 19.87 |
| fast_passive_high | pump.offset_3sigma_ps | 4.695 |
| fast_passive_high | model.gain_error_3sigma_pct | 15.74 |
| fast_passive_high | model.preset_tau_ns | 3.317 |
| fast_hot_high | osc.ceiling_ghz | 27.816 |
| fast_hot_high | osc.divider_miscounts | 0 |
| fast_hot_high | osc.kvco_ghz_per_v | 16.4970 |
| fast_hot_high | pump.detector_offset_ps | -0.785 |
| fast_hot_high | pump.pulse_up_ps | 23.34 |
| fast_hot_high | pump.offset_3sigma_ps | 3.879 |
| fast_hot_high | model.gain_error_3sigma_pct | 10.28 |
| fast_hot_high | model.preset_tau_ns | 2.710 |

## Transistor loop

| Case | Conditions | Row | Limit | Unit | Value | Margin | Status |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, temp=-40, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=10 | static_phase_error | ≤ 15.0 | ps | 8.768 | 6.232 | met |
| slow_cold | ss, temp=-40, n=10 | reference_spur | ≤ -32.0 | dBc | -61.73 | 29.73 | met |
| slow_cold | ss, temp=-40, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -61.73 | 26.73 | met |
| slow_cold | ss, temp=-40, n=10 | power | ≤ 20.0 | mW | 2.97 | 17.03 | met |
| slow_cold | ss, temp=-40, n=10 | model_agreement | ≤ 20.0 | % | 2.19 | 17.81 | met |
| slow_cold | ss, temp=-40, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_cold | ss, temp=-40, n=16 | static_phase_error | ≤ 15.0 | ps | 7.784 | 7.216 | met |
| slow_cold | ss, temp=-40, n=16 | reference_spur | ≤ -32.0 | dBc | -52.66 | 20.66 | met |
| slow_cold | ss, temp=-40, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -52.66 | 17.66 | met |
| slow_cold | ss, temp=-40, n=16 | power | ≤ 20.0 | mW | 3.365 | 16.63 | met |
| slow_cold | ss, temp=-40, n=16 | model_agreement | ≤ 20.0 | % | 2.63 | 17.37 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | static_phase_error | ≤ 15.0 | ps | 7.882 | 7.118 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | reference_spur | ≤ -32.0 | dBc | -53.93 | 21.93 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -53.93 | 18.93 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | power | ≤ 20.0 | mW | 3.615 | 16.38 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=10 | model_agreement | ≤ 20.0 | % | 2.28 | 17.72 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | static_phase_error | ≤ 15.0 | ps | 8.021 | 6.979 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | reference_spur | ≤ -32.0 | dBc | -51.41 | 19.41 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -51.41 | 16.41 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | power | ≤ 20.0 | mW | 4.252 | 15.75 | met |
| fast_hot_low | ff, vdd=0.665, temp=125, n=16 | model_agreement | ≤ 20.0 | % | 3.22 | 16.78 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | static_phase_error | ≤ 15.0 | ps | 5.951 | 9.049 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | reference_spur | ≤ -32.0 | dBc | -55.62 | 23.62 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -55.62 | 20.62 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | power | ≤ 20.0 | mW | 3.6 | 16.4 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=10 | model_agreement | ≤ 20.0 | % | 3.14 | 16.86 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | static_phase_error | ≤ 15.0 | ps | 5.838 | 9.162 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | reference_spur | ≤ -32.0 | dBc | -50.26 | 18.26 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -50.26 | 15.26 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | power | ≤ 20.0 | mW | 4.047 | 15.95 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8, n=16 | model_agreement | ≤ 20.0 | % | 3.44 | 16.56 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | static_phase_error | ≤ 15.0 | ps | 12.94 | 2.058 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | reference_spur | ≤ -32.0 | dBc | -57.17 | 25.17 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -57.17 | 22.17 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | power | ≤ 20.0 | mW | 3.979 | 16.02 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=10 | model_agreement | ≤ 20.0 | % | 9.32 | 10.68 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | static_phase_error | ≤ 15.0 | ps | 13.12 | 1.878 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | reference_spur | ≤ -32.0 | dBc | -53.15 | 21.15 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -53.15 | 18.15 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | power | ≤ 20.0 | mW | 4.282 | 15.72 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2, n=16 | model_agreement | ≤ 20.0 | % | 8.03 | 11.97 | met |
| fast_hot_high | ff, temp=125, n=10 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=10 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=10 | static_phase_error | ≤ 15.0 | ps | 7.84 | 7.16 | met |
| fast_hot_high | ff, temp=125, n=10 | reference_spur | ≤ -32.0 | dBc | -54.25 | 22.25 | met |
| fast_hot_high | ff, temp=125, n=10 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -54.25 | 19.25 | met |
| fast_hot_high | ff, temp=125, n=10 | power | ≤ 20.0 | mW | 4.213 | 15.79 | met |
| fast_hot_high | ff, temp=125, n=10 | model_agreement | ≤ 20.0 | % | 2.91 | 17.09 | met |
| fast_hot_high | ff, temp=125, n=16 | lock_typical | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=16 | lock | ≥ 1.0 |  | 1 | 0 | met |
| fast_hot_high | ff, temp=125, n=16 | static_phase_error | ≤ 15.0 | ps | 8.317 | 6.683 | met |
| fast_hot_high | ff, temp=125, n=16 | reference_spur | ≤ -32.0 | dBc | -51.28 | 19.28 | met |
| fast_hot_high | ff, temp=125, n=16 | reference_spur_stretch (stretch) | ≤ -35.0 | dBc | -51.28 | 16.28 | met |
| fast_hot_high | ff, temp=125, n=16 | power | ≤ 20.0 | mW | 5.215 | 14.79 | met |
| fast_hot_high | ff, temp=125, n=16 | model_agreement | ≤ 20.0 | % | 4.93 | 15.07 | met |

| Case | Figure | Value |
|---|---|---|
| slow_cold | loop.band n=10 | 5 |
| slow_cold | loop.band n=16 | 1 |
| slow_cold | loop.trim n=10 | 6 |
| slow_cold | loop.trim n=16 | 8 |
| slow_cold | loop.kvco_ghz_per_v n=10 | 11.6355 |
| slow_cold | loop.kvco_ghz_per_v n=16 | 17.3204 |
| slow_cold | loop.settle_ns n=10 | 350.0 |
| slow_cold | loop.settle_ns n=16 | 207.5 |
| slow_cold | loop.model_settle_ns n=10 | 305.0 |
| slow_cold | loop.model_settle_ns n=16 | 277.5 |
| fast_hot_low | loop.band n=10 | 15 |
| fast_hot_low | loop.band n=16 | 8 |
| fast_hot_low | loop.trim n=10 | 6 |
| fast_hot_low | loop.trim n=16 | 7 |
| fast_hot_low | loop.kvco_ghz_per_v n=10 | 11.8881 |
| fast_hot_low | loop.kvco_ghz_per_v n=16 | 17.9768 |
| fast_hot_low | loop.settle_ns n=10 | 152.5 |
| fast_hot_low | loop.settle_ns n=16 | 157.5 |
| fast_hot_low | loop.model_settle_ns n=10 | 167.5 |
| fast_hot_low | loop.model_settle_ns n=16 | 167.5 |
| slow_passive_low | loop.band n=10 | 13 |
| slow_passive_low | loop.band n=16 | 6 |
| slow_passive_low | loop.trim n=10 | 9 |
| slow_passive_low | loop.trim n=16 | 10 |
| slow_passive_low | loop.kvco_ghz_per_v n=10 | 10.3703 |
| slow_passive_low | loop.kvco_ghz_per_v n=16 | 16.1960 |
| slow_passive_low | loop.settle_ns n=10 | 177.5 |
| slow_passive_low | loop.settle_ns n=16 | 172.5 |
| slow_passive_low | loop.model_settle_ns n=10 | 172.5 |
| slow_passive_low | loop.model_settle_ns n=16 | 172.5 |
| fast_passive_high | loop.band n=10 | 7 |
| fast_passive_high | loop.band n=16 | 2 |
| fast_passive_high | loop.trim n=10 | 4 |
| fast_passive_high | loop.trim n=16 | 4 |
| fast_passive_high | loop.kvco_ghz_per_v n=10 | 11.9623 |
| fast_passive_high | loop.kvco_ghz_per_v n=16 | 18.8200 |
| fast_passive_high | loop.settle_ns n=10 | 80.0 |
| fast_passive_high | loop.settle_ns n=16 | 205.0 |
| fast_passive_high | loop.model_settle_ns n=10 | 260.0 |
| fast_passive_high | loop.model_settle_ns n=16 | 260.0 |
| fast_hot_high | loop.band n=10 | 15 |
| fast_hot_high | loop.band n=16 | 9 |
| fast_hot_high | loop.trim n=10 | 5 |
| fast_hot_high | loop.trim n=16 | 7 |
| fast_hot_high | loop.kvco_ghz_per_v n=10 | 11.8999 |
| fast_hot_high | loop.kvco_ghz_per_v n=16 | 16.4970 |
| fast_hot_high | loop.settle_ns n=10 | 167.5 |
| fast_hot_high | loop.settle_ns n=16 | 242.5 |
| fast_hot_high | loop.model_settle_ns n=10 | 162.5 |
| fast_hot_high | loop.model_settle_ns n=16 | 165.0 |
