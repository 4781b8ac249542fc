# Doubled wire loads

ASAP7 gets no analog layout here, so every local net's estimated wire load (cwire, 0.15 fF) is doubled to 0.30 fF as a stand-in for extraction. `make wireload` runs every bench behind a row at the corners of its rows with `--at cwire=0.3e-15` and tabulates each row's margin against the figures as they stand.

## Runs

| Side | Run | Commit |
|---|---|---|
| 0.15 fF | the whole `signoff run signoff/eislock.toml` of `.ci/run` on a clean clone | c4823c6 |
| 0.30 fF, loop, noise, model, osc | `tclsh sweeps/wireload.tcl -jobs 5 -benches "loop noise model osc pump"` | 5376800 |
| 0.30 fF, pump | `tclsh sweeps/wireload.tcl -jobs 3 -benches pump -base <signoff run>` | c4823c6 |

The two commits hold the same cells, benches and model. Between them only the procedure that reads the corner's netlist text for the mismatch and ring-noise runs moved into lib/ngspice.tcl. The table was made with `tclsh sweeps/wireload.tcl -run 0 -benches "loop noise model osc pump" -base <signoff run> -out <wire runs>`. All figures are schematic, the bandwidth, phase margin and cold start rows are model figures fitted to the schematic, and jitter is an estimate.

## Rows

| Row | Corner | Limit | Unit | 0.15 fF | 0.30 fF | Margin before | Margin after | Margin kept |
|---|---|---|---|---|---|---|---|---|
| lock_typical | tt | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| lock | tt | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | tt | ≤ 15.0 | ps | 7.735 | 7.033 | 7.265 | 7.967 | 110% |
| reference_spur | tt | ≤ -32.0 | dBc | -50.71 | -52.42 | 18.71 | 20.42 | 109% |
| reference_spur_stretch (stretch) | tt | ≤ -35.0 | dBc | -50.71 | -52.42 | 15.71 | 17.42 | 111% |
| power | tt | ≤ 20.0 | mW | 5.672 | 5.694 | 14.33 | 14.31 | 100% |
| model_agreement | tt | ≤ 20.0 | % | 7.27 | 5.42 | 12.73 | 14.58 | 115% |
| lock | ss | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | ss | ≤ 15.0 | ps | 6.027 | 7.715 | 8.973 | 7.285 | 81% |
| reference_spur | ss | ≤ -32.0 | dBc | -52.35 | -52.41 | 20.35 | 20.41 | 100% |
| reference_spur_stretch (stretch) | ss | ≤ -35.0 | dBc | -52.35 | -52.41 | 17.35 | 17.41 | 100% |
| model_agreement | ss | ≤ 20.0 | % | 15.02 | 14.18 | 4.98 | 5.82 | 117% |
| lock | ff | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | ff | ≤ 15.0 | ps | 8.26 | 7.677 | 6.74 | 7.323 | 109% |
| reference_spur | ff | ≤ -32.0 | dBc | -47.7 | -48.28 | 15.7 | 16.28 | 104% |
| reference_spur_stretch (stretch) | ff | ≤ -35.0 | dBc | -47.7 | -48.28 | 12.7 | 13.28 | 105% |
| model_agreement | ff | ≤ 20.0 | % | 3.27 | 3.33 | 16.73 | 16.67 | 100% |
| jitter | ss | ≤ 4.0 | ps | 1.622 | 1.625 | 2.378 | 2.375 | 100% |
| jitter_stretch (stretch) | ss | ≤ 3.0 | ps | 1.622 | 1.625 | 1.378 | 1.375 | 100% |
| bandwidth | tt | 8.0 to 14.0 | MHz | 10.75 | 10.74 | 2.746 | 2.74 | 100% |
| phase_margin | tt | ≥ 55.0 | deg | 66.12 | 66.12 | 11.12 | 11.12 | 100% |
| cold_start | tt | ≤ 5.0 | us | 3.255 | 3.298 | 1.745 | 1.702 | 98% |
| bandwidth | ss | 8.0 to 14.0 | MHz | 11.37 | 11.37 | 2.628 | 2.634 | 100% |
| phase_margin | ss | ≥ 55.0 | deg | 67.47 | 67.47 | 12.47 | 12.47 | 100% |
| cold_start | ss | ≤ 5.0 | us | 3.255 | 3.255 | 1.745 | 1.745 | 100% |
| bandwidth | ff | 8.0 to 14.0 | MHz | 11.51 | 11.51 | 2.49 | 2.494 | 100% |
| phase_margin | ff | ≥ 55.0 | deg | 61.52 | 61.52 | 6.52 | 6.52 | 100% |
| cold_start | ff | ≤ 5.0 | us | 3.29 | 3.255 | 1.71 | 1.745 | 102% |
| range_bottom | tt | ≤ 4.0 | GHz | 1.629 | 1.63 | 2.371 | 2.37 | 100% |
| range_top | tt | ≥ 6.4 | GHz | 11.16 | 11.14 | 4.758 | 4.745 | 100% |
| band_overlap | tt | ≥ 20.0 | % | 52.28 | 52.37 | 32.28 | 32.37 | 100% |
| range_bottom | ss | ≤ 4.0 | GHz | 1.472 | 1.475 | 2.528 | 2.525 | 100% |
| range_top | ss | ≥ 6.4 | GHz | 9.618 | 9.607 | 3.218 | 3.207 | 100% |
| band_overlap | ss | ≥ 20.0 | % | 45.66 | 45.75 | 25.66 | 25.75 | 100% |
| range_bottom | ff | ≤ 4.0 | GHz | 2.127 | 2.126 | 1.873 | 1.874 | 100% |
| range_top | ff | ≥ 6.4 | GHz | 13.91 | 13.9 | 7.514 | 7.497 | 100% |
| band_overlap | ff | ≥ 20.0 | % | 60.16 | 60.24 | 40.16 | 40.24 | 100% |
| pump_mismatch | tt | ≤ 3.0 | % | 0.068 | 0.068 | 2.932 | 2.932 | 100% |
| pump_mismatch | ss | ≤ 3.0 | % | 0.254 | 0.254 | 2.746 | 2.746 | 100% |
| pump_mismatch | ff | ≤ 3.0 | % | 0.038 | 0.038 | 2.962 | 2.962 | 100% |

## Other figures

| Figure | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| loop.settle_ns | tt | 267.5 | 215.0 |
| loop.settle_ns | ss | 422.5 | 352.5 |
| loop.settle_ns | ff | 177.5 | 162.5 |
| loop.static_phase_error_nominal_ps | tt | 3.075 | 1.648 |
| loop.static_phase_error_nominal_ps | ss | 0.228 | -0.959 |
| loop.static_phase_error_nominal_ps | ff | 4.058 | 2.971 |
| osc.kvco_ghz_per_v | tt | 14.4508 | 14.4405 |
| osc.kvco_ghz_per_v | ss | 10.9259 | 10.9177 |
| osc.kvco_ghz_per_v | ff | 15.9064 | 15.8965 |

| Figure | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| pump.offset_3sigma_ps | tt | 4.660 | 5.386 |
| pump.offset_3sigma_ps | ss | 5.799 | 6.755 |
| pump.offset_3sigma_ps | ff | 4.203 | 4.706 |

## Reading

- Every row holds with doubled wire loads and keeps at least 81% of its margin. The least kept is static_phase_error at ss, 8.97 to 7.29 ps of margin.
- The ring's nodes carry 0.4 to 2 pF of their own, so 0.15 fF more moves its bands and Kvco by under 0.2%. Doubled cwire is therefore a weak stand-in for the 0.45 to 0.8 that an extracted ring runs at, and the crossings and the band margins (range_top 9.6 GHz at ss against 6.4) carry that risk instead.
- The detector's nodes are small, so the pump bench's 3σ offset grows by 0.5 to 1 ps. The loop's nominal static phase error falls by 1.1 to 1.4 ps at all three corners, a shift of one sign that suggests unequal loads on the ref and fb sides of the detector. We did not run the loop twice at one load, so the bench's own scatter in this figure is not known.
- No row moved out, so no block was mended for wire load.
