# Loop gain at the 3-sigma mismatch

The model bench runs lib/mismatch.tcl over 32 seeds with the parts currents and levels, and moves the loop gain of every N by the 3-sigma gain error, (1 + Icp error)/(1 + span error) − 1.

| Corner | 3-sigma gain error | Bandwidth at low gain (MHz) | Margin at low gain (deg) | Bandwidth at high gain (MHz) | Margin at high gain (deg) |
|---|---|---|---|---|---|
| tt | 91.7% | 1.54 | 26.96 | 17.09 | 65.93 |
| ss | 77.6% | 2.48 | 49.55 | 17.15 | 65.16 |
| ff | 107.8% | none | none | 19.17 | 64.32 |

- Cause: the bias and pump cells on this branch are still the first cut, with 2-fin pairs in the unit-current amplifier and undegenerated DAC mirrors, so the Icp that the trim cannot see spreads by about 25 to 35% (1 sigma).
- At ff the 3-sigma error exceeds 100%, so the low-gain loop has no gain at all and the bench prints zero bandwidth and margin for it.
- Fix: the repaired bias and pump cells with pairs of 32 fins or more and degenerated mirrors, which come from their own branches. The rows are rerun when they land.
- Runs: model bench at tt, ss and ff (schematic cells, model loop), figures gain_error_3sigma_pct and the four 3-sigma rows.
