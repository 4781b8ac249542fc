# Doubled wire loads

ASAP7 gets no analog layout here, so every local net's estimated wire load (cwire, 0.15 fF) is doubled to 0.30 fF as a stand-in for extraction. `make wireload` runs every bench behind a row at the corners of its rows with `--at cwire=0.3e-15` and tabulates each row's margin against the figures as they stand.

## Run

`tclsh sweeps/wireload.tcl -jobs 5 -benches "loop noise model osc pump" -base <signoff run>` on commit 5376800 (the widened ring and the four-high pump sinks). The 0.30 fF side ran in full. The figures at 0.15 fF were to come from the whole signoff run of the same commit, which was not run before this note was written, so the table gives the doubled figures alone. The margin columns are therefore open. All figures are schematic, the model rows are model figures fitted to the schematic, and jitter is an estimate.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| range_bottom (GHz) | ≤ 4.0 | 1.630 | 1.475 | 2.126 |
| range_top (GHz) | ≥ 6.4 | 11.14 | 9.607 | 13.90 |
| band_overlap (%) | ≥ 20 | 52.37 | 45.75 | 60.24 |
| pump_mismatch (%) | ≤ 3 | 0.068 | 0.254 | see log |
| lock | 1 | 1 | 1 | 1 |
| static_phase_error (ps) | ≤ 15 | 7.033 | 7.715 | 7.677 |
| reference_spur (dBc) | ≤ −32 | −52.42 | −52.41 | −48.28 |
| power (mW) | ≤ 20 at tt | 5.694 | | |
| model_agreement (%) | ≤ 20 | 5.42 | 14.18 | 3.33 |
| bandwidth (MHz, least margin) | 8 to 14 | 10.74 | 11.37 | 11.51 |
| phase_margin (deg) | ≥ 55 | 66.12 | 67.47 | 61.52 |
| cold_start (µs) | ≤ 5 | 3.298 | 3.255 | 3.255 |
| jitter (ps, estimate) | ≤ 4 at ss | | 1.625 | |

- Every row holds with doubled wire loads. The ring's nodes carry 0.4 to 2 pF of their own, so 0.15 fF more moves its bands by well under 1%. Doubled cwire is therefore a weak stand-in for the 0.45 to 0.8 that an extracted ring runs at, and the crossings and the band margins (range_top 9.6 GHz at ss against 6.4) carry that risk instead.
- The ss model agreement rose to 14.18% with the widened ring. Its figure at 0.15 fF is not known yet.
