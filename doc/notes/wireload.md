# Doubled wire loads

ASAP7 gets no analog layout here, so every local net's estimated wire load (cwire, 0.15 fF) is doubled to 0.30 fF as a stand-in for extraction. `make wireload` runs every bench behind a row at the corners of its rows with `--at cwire=0.3e-15` and tabulates each row's margin against the figures as they stand.

## Runs

| Side | Run | Commit |
|---|---|---|
| 0.15 fF | the whole `signoff run signoff/eislock.toml` of `.ci/run` on a clean clone | 7e7bb4c |
| 0.30 fF, every bench | `tclsh sweeps/wireload.tcl -jobs 7 -benches "osc pump model loop noise" -base <signoff run>` | 7e7bb4c |

The converter, filter and pump changed for noise after these runs (A quieter loop, in these notes), and the sweep is not yet run on the new cells (signoff/pending). The table is the sweep's own output. All figures are schematic, the bandwidth, phase margin and cold start rows are model figures fitted to the schematic, and jitter is an estimate. The drift bench's rows are the project's own and are not in this sweep.

## Rows

| Row | Corner | Limit | Unit | 0.15 fF | 0.30 fF | Margin before | Margin after | Margin kept |
|---|---|---|---|---|---|---|---|---|
| range_bottom | tt | ≤ 4.0 | GHz | 1.895 | 1.894 | 2.105 | 2.106 | 100% |
| range_top | tt | ≥ 6.4 | GHz | 12.02 | 12 | 5.625 | 5.596 | 99% |
| band_overlap | tt | ≥ 20.0 | % | 73.93 | 74.06 | 53.93 | 54.06 | 100% |
| range_bottom | ss | ≤ 4.0 | GHz | 1.389 | 1.389 | 2.611 | 2.611 | 100% |
| range_top | ss | ≥ 6.4 | GHz | 8.742 | 8.723 | 2.342 | 2.323 | 99% |
| band_overlap | ss | ≥ 20.0 | % | 71.3 | 71.43 | 51.3 | 51.43 | 100% |
| range_bottom | ff | ≤ 4.0 | GHz | 2.775 | 2.774 | 1.225 | 1.226 | 100% |
| range_top | ff | ≥ 6.4 | GHz | 16.94 | 16.9 | 10.54 | 10.5 | 100% |
| band_overlap | ff | ≥ 20.0 | % | 77.13 | 77.27 | 57.13 | 57.27 | 100% |
| pump_mismatch | tt | ≤ 3.0 | % | 0.068 | 0.068 | 2.932 | 2.932 | 100% |
| pump_mismatch | ss | ≤ 3.0 | % | 0.254 | 0.254 | 2.746 | 2.746 | 100% |
| pump_mismatch | ff | ≤ 3.0 | % | 0.038 | 0.038 | 2.962 | 2.962 | 100% |
| bandwidth | tt | 8.0 to 14.0 | MHz | 10.64 | 10.62 | 2.641 | 2.623 | 99% |
| phase_margin | tt | ≥ 55.0 | deg | 66.09 | 66.08 | 11.09 | 11.08 | 100% |
| cold_start | tt | ≤ 5.0 | us | 3.255 | 3.255 | 1.745 | 1.745 | 100% |
| bandwidth | ss | 8.0 to 14.0 | MHz | 11.51 | 11.71 | 2.487 | 2.289 | 92% |
| phase_margin | ss | ≥ 55.0 | deg | 67.44 | 67.38 | 12.44 | 12.38 | 100% |
| cold_start | ss | ≤ 5.0 | us | 3.255 | 3.255 | 1.745 | 1.745 | 100% |
| bandwidth | ff | 8.0 to 14.0 | MHz | 11.43 | 11.43 | 2.568 | 2.571 | 100% |
| phase_margin | ff | ≥ 55.0 | deg | 61.43 | 61.42 | 6.43 | 6.42 | 100% |
| cold_start | ff | ≤ 5.0 | us | 3.295 | 3.255 | 1.705 | 1.745 | 102% |
| lock_typical | tt | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| lock | tt | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | tt | ≤ 15.0 | ps | 8.307 | 8.654 | 6.693 | 6.346 | 95% |
| reference_spur | tt | ≤ -32.0 | dBc | -53.59 | -52.19 | 21.59 | 20.19 | 94% |
| reference_spur_stretch (stretch) | tt | ≤ -35.0 | dBc | -53.59 | -52.19 | 18.59 | 17.19 | 92% |
| power | tt | ≤ 20.0 | mW | 4.229 | 4.222 | 15.77 | 15.78 | 100% |
| model_agreement | tt | ≤ 20.0 | % | 5.2 | 8.26 | 14.8 | 11.74 | 79% |
| lock | ss | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | ss | ≤ 15.0 | ps | 8.35 | 7.859 | 6.65 | 7.141 | 107% |
| reference_spur | ss | ≤ -32.0 | dBc | -54.45 | -54.76 | 22.45 | 22.76 | 101% |
| reference_spur_stretch (stretch) | ss | ≤ -35.0 | dBc | -54.45 | -54.76 | 19.45 | 19.76 | 102% |
| model_agreement | ss | ≤ 20.0 | % | 10.44 | 7.42 | 9.56 | 12.58 | 132% |
| lock | ff | ≥ 1.0 |  | 1 | 1 | 0 | 0 |  |
| static_phase_error | ff | ≤ 15.0 | ps | 8.614 | 9.209 | 6.386 | 5.791 | 91% |
| reference_spur | ff | ≤ -32.0 | dBc | -52.35 | -52.36 | 20.35 | 20.36 | 100% |
| reference_spur_stretch (stretch) | ff | ≤ -35.0 | dBc | -52.35 | -52.36 | 17.35 | 17.36 | 100% |
| model_agreement | ff | ≤ 20.0 | % | 7.55 | 7.59 | 12.45 | 12.41 | 100% |
| jitter | ss | ≤ 4.0 | ps | 2.13 | 2.13 | 1.87 | 1.87 | 100% |
| jitter_stretch (stretch) | ss | ≤ 3.0 | ps | 2.13 | 2.13 | 0.8701 | 0.8698 | 100% |

## Other figures

| Figure | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| loop.settle_ns | tt | 185.0 | 280.0 |
| loop.settle_ns | ss | 342.5 | 285.0 |
| loop.settle_ns | ff | 145.0 | 170.0 |
| loop.static_phase_error_nominal_ps | tt | 3.647 | 3.269 |
| loop.static_phase_error_nominal_ps | ss | 2.552 | 1.103 |
| loop.static_phase_error_nominal_ps | ff | 4.412 | 4.503 |
| osc.kvco_ghz_per_v | tt | 17.0436 | 17.0177 |
| osc.kvco_ghz_per_v | ss | 15.5760 | 15.5334 |
| osc.kvco_ghz_per_v | ff | 19.4191 | 19.3925 |

| Figure | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| pump.offset_3sigma_ps | tt | 4.660 | 5.385 |
| pump.offset_3sigma_ps | ss | 5.799 | 6.756 |
| pump.offset_3sigma_ps | ff | 4.203 | 4.706 |

## Reading

- Every row holds with doubled wire loads and keeps at least 79% of its margin. The least kept is model_agreement at tt, 5.20 to 8.26%, and static_phase_error at ff, 8.61 to 9.21 ps.
- Each ring node carries 200 fF of fixed capacitance and up to 570 fF of bank besides its devices, so 0.15 fF more moves the bands and Kvco by under 0.3%. Doubled cwire is therefore a weak stand-in for the 0.45 to 0.8 that an extracted ring runs at, and the crossings and the band margins (range_top 8.74 GHz at ss against 6.4) carry that risk instead.
- The detector's nodes are small, so the pump bench's 3σ offset grows by 0.5 to 1 ps. The loop's nominal static phase error moves by −1.4 to +0.1 ps. We did not run the loop twice at one load, so the bench's own scatter in this figure is not known.
- No row moved out, so no block was mended for wire load.
