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

## With the rebuilt bias and pump cells

We ran the same bench on a copy of the tree with the rebuilt bias cell (three-stack unit current copies on 128-fin pairs, levels at 0.38, 0.50 and 0.61 of the supply), the pump with degenerated unit and DAC mirrors, and the trim constant 2570. These cells are not yet on this branch, so the figures are a preview.

| Corner | Bandwidth (MHz) | Margin (deg) | 3-sigma gain error | Low gain (MHz, deg) | High gain (MHz, deg) |
|---|---|---|---|---|---|
| tt | 11.02 to 11.31 | 66.21 | 18.6% | 9.01, 65.18 | 13.53, 66.46 |
| ss | 10.76 to 11.59 | 67.42 | 14.7% | 9.07, 67.73 | 13.55, 66.75 |
| ff | 11.69 to 11.85 | 61.87 | 22.4% | 9.36, 59.02 | 14.37, 63.42 |

- Every nominal row holds at every N and corner, and every cold start locks within 3.29 µs.
- At ff the 3-sigma high gain gives 14.37 MHz, above the 14 MHz limit, because the nominal ff loop already sits at 11.7 to 11.9 MHz. A trim constant a few percent lower would centre the corners, at the cost of the low-gain end at tt (9.0 MHz).
