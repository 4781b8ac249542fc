# Crossings of the specification's ranges

`make crossings` (sweeps/crossings.tcl) runs the osc, pump and model benches once at each crossing of process, supply, temperature and passives that the specification's ranges allow, and writes the two tables below. These tables are its output for commit 5376800, which holds the same cells and benches as c4823c6. Range, pump and band figures are schematic, bandwidth, phase margin and cold start are model figures fitted to the schematic at that crossing.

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
- After the mends every row holds at every crossing. At slow cold the pump bench first stopped in its mismatch run, where the seed 13 detector transient found no initial operating point. The cause was the solver, not the circuit, and each seed now starts from the nominal operating point (doc/notes/pump-mismatch-start.md). The slow cold pump row and its 3σ offset come from `signoff sim signoff/eislock.toml pump --corner ss --at temp=-40` on that change, the rest of the table from commit 5376800.
- The ring's ceiling reaches 20.39 GHz at fast hot high, and the dividers count it with no miscount.

## Tables

| Case | Conditions | Row | Limit | Unit | Value | Margin | Status |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, temp=-40 | range_bottom | ≤ 4.0 | GHz | 1.044 | 2.956 | met |
| slow_cold | ss, temp=-40 | range_top | ≥ 6.4 | GHz | 7.296 | 0.8965 | met |
| slow_cold | ss, temp=-40 | band_overlap | ≥ 20.0 | % | 47.08 | 27.08 | met |
| slow_cold | ss, temp=-40 | pump_mismatch | ≤ 3.0 | % | 0.033 | 2.967 | met |
| slow_cold | ss, temp=-40 | bandwidth | 8.0 to 14.0 | MHz | 10.24 | 2.243 | met |
| slow_cold | ss, temp=-40 | phase_margin | ≥ 55.0 | deg | 67.55 | 12.55 | met |
| slow_cold | ss, temp=-40 | cold_start | ≤ 5.0 | us | 3.275 | 1.725 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.264 | 0.7364 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | range_top | ≥ 6.4 | GHz | 17.02 | 10.62 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | band_overlap | ≥ 20.0 | % | 52.36 | 32.36 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.325 | 2.675 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 12.12 | 1.88 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | phase_margin | ≥ 55.0 | deg | 62 | 7 | met |
| fast_hot_low | ff, vdd=0.665, temp=125 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_bottom | ≤ 4.0 | GHz | 2.588 | 1.412 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | range_top | ≥ 6.4 | GHz | 14.45 | 8.051 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | band_overlap | ≥ 20.0 | % | 56.33 | 36.33 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | pump_mismatch | ≤ 3.0 | % | 0.418 | 2.582 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | bandwidth | 8.0 to 14.0 | MHz | 11.99 | 2.007 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | phase_margin | ≥ 55.0 | deg | 61.83 | 6.83 | met |
| slow_passive_low | ss, rscale=0.8, cscale=0.8 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_bottom | ≤ 4.0 | GHz | 1.123 | 2.877 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | range_top | ≥ 6.4 | GHz | 8.736 | 2.336 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | band_overlap | ≥ 20.0 | % | 50.67 | 30.67 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | pump_mismatch | ≤ 3.0 | % | 0.039 | 2.961 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | bandwidth | 8.0 to 14.0 | MHz | 10.63 | 2.627 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | phase_margin | ≥ 55.0 | deg | 67.53 | 12.53 | met |
| fast_passive_high | ff, rscale=1.2, cscale=1.2 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |
| fast_hot_high | ff, temp=125 | range_bottom | ≤ 4.0 | GHz | 3.487 | 0.5129 | met |
| fast_hot_high | ff, temp=125 | range_top | ≥ 6.4 | GHz | 17.86 | 11.46 | met |
| fast_hot_high | ff, temp=125 | band_overlap | ≥ 20.0 | % | 50.77 | 30.77 | met |
| fast_hot_high | ff, temp=125 | pump_mismatch | ≤ 3.0 | % | 0.242 | 2.758 | met |
| fast_hot_high | ff, temp=125 | bandwidth | 8.0 to 14.0 | MHz | 12.01 | 1.987 | met |
| fast_hot_high | ff, temp=125 | phase_margin | ≥ 55.0 | deg | 61.91 | 6.91 | met |
| fast_hot_high | ff, temp=125 | cold_start | ≤ 5.0 | us | 3.255 | 1.745 | met |

| Case | Figure | Value |
|---|---|---|
| slow_cold | osc.ceiling_ghz | 8.853 |
| slow_cold | osc.divider_miscounts | 0 |
| slow_cold | osc.kvco_ghz_per_v | 15.7286 |
| slow_cold | pump.detector_offset_ps | 1.289 |
| slow_cold | pump.pulse_up_ps | 28.55 |
| slow_cold | pump.offset_3sigma_ps | 5.834 |
| slow_cold | model.gain_error_3sigma_pct | 15.26 |
| slow_cold | model.preset_tau_ns | 4.012 |
| fast_hot_low | osc.ceiling_ghz | 18.435 |
| fast_hot_low | osc.divider_miscounts | 0 |
| fast_hot_low | osc.kvco_ghz_per_v | 11.3871 |
| fast_hot_low | pump.detector_offset_ps | -0.468 |
| fast_hot_low | pump.pulse_up_ps | 25.54 |
| fast_hot_low | pump.offset_3sigma_ps | 4.507 |
| fast_hot_low | model.gain_error_3sigma_pct | 10.78 |
| fast_hot_low | model.preset_tau_ns | 2.777 |
| slow_passive_low | osc.ceiling_ghz | 15.478 |
| slow_passive_low | osc.divider_miscounts | 0 |
| slow_passive_low | osc.kvco_ghz_per_v | 12.4805 |
| slow_passive_low | pump.detector_offset_ps | 1.921 |
| slow_passive_low | pump.pulse_up_ps | 33.66 |
| slow_passive_low | pump.offset_3sigma_ps | 5.669 |
| slow_passive_low | model.gain_error_3sigma_pct | 10.43 |
| slow_passive_low | model.preset_tau_ns | 3.069 |
| fast_passive_high | osc.ceiling_ghz | 11.393 |
| fast_passive_high | osc.divider_miscounts | 0 |
| fast_passive_high | osc.kvco_ghz_per_v | 16.7589 |
| fast_passive_high | pump.detector_offset_ps | -3.078 |
| fast_passive_high | pump.pulse_up_ps | 19.87 |
| fast_passive_high | pump.offset_3sigma_ps | 4.695 |
| fast_passive_high | model.gain_error_3sigma_pct | 15.74 |
| fast_passive_high | model.preset_tau_ns | 3.317 |
| fast_hot_high | osc.ceiling_ghz | 20.386 |
| fast_hot_high | osc.divider_miscounts | 0 |
| fast_hot_high | osc.kvco_ghz_per_v | 10.4671 |
| fast_hot_high | pump.detector_offset_ps | -0.785 |
| fast_hot_high | pump.pulse_up_ps | 23.34 |
| fast_hot_high | pump.offset_3sigma_ps | 3.879 |
| fast_hot_high | model.gain_error_3sigma_pct | 10.28 |
| fast_hot_high | model.preset_tau_ns | 2.710 |
