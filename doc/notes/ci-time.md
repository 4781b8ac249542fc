# CI time by bench

`.ci/run` runs `signoff run signoff/eislock.toml` with its eighteen bench jobs side by side on 8 cores, then the four planted faults. Each time below runs from the bench's command line to the last line of its log, both written by signoff. The latest run is of commit 400817e (release after the pump's boosters settle, hold dropped on the falling reference edge) on a clean clone with an empty HOME and nothing else running. The middle column is the run of commit 7e7bb4c under the same conditions.

| Bench | tt, ss, ff at 400817e (min) | tt, ss, ff at 7e7bb4c (min) |
|---|---|---|
| osc | 6.2, 5.9, 6.4 | 6.2, 6.1, 6.7 |
| pump | 1.8, 1.7, 2.0 | 1.9, 1.8, 2.1 |
| model | 3.5, 8.1, 4.6 | 3.7, 7.9, 4.4 |
| loop | 22.1, 23.9, 19.6 | 19.4, 23.4, 16.0 |
| noise | ss only, 8.0 | ss only, 7.9 |
| drift | 9.1, 7.1, 8.7 | 8.4, 6.5, 8.4 |
| logic | 0.0 (no corner) | 0.0 (no corner) |
| flow | 5.9 (no corner) | 5.4 (no corner) |

| Step | 400817e | 7e7bb4c |
|---|---|---|
| spec check, set by the ss loop | 1435 s (23.9 min) | 1409 s (23.5 min) |
| planted faults, each caught | 420 s (4 faults) | 496 s (4 faults) |
| whole `.ci/run`, wall time | 33.2 min | 32.4 min |
| result | 486 passed, 0 failed, SIGNOFF PASS | 457 passed, 0 failed, SIGNOFF PASS |

- The loop jobs now hold the loop until the pump's boosters are still, and release at 57.4, 54.5 and 63.8 ns at tt, ss and ff, where the held period alone let them go at 37.4, 49.5 and 28.8 ns. Their settling runs took 724, 940 and 623 s of analysis (loop_analysis_s), against 671, 946 and 571 s at 7e7bb4c. The alignment runs also read the two booster outputs every 5 ns. The held loop with sensed supplies, which gives the power by block, took 129 s of the tt job.
- The drift bench printed drift_bench_s of 544, 424 and 525 s beside the other jobs.
- A run of commit 6a56ec8, the same benches beside six closing runs and four crossing runs of the loop bench for its first 26 minutes, took 37.8 minutes with a spec step of 1721 s. Its figures equal those of 400817e.
- A run of commit ce30a62, which moves only the check that edges rise into one procedure, took 31.3 minutes under the same conditions, with a spec step of 1351 s and faults of 375 s, and gave the same figures.
- CI aims at 30 minutes on 8 cores and took 33.2. The ss loop job sets the spec step, and the faults step follows it.

## Earlier runs

| Bench | tt, ss, ff at 7e7bb4c (min) | tt, ss, ff at fec1af6 (min) |
|---|---|---|
| osc | 6.2, 6.1, 6.7 | 4.1, 3.9, 4.4 |
| pump | 1.9, 1.8, 2.1 | 1.9, 1.8, 2.0 |
| model | 3.7, 7.9, 4.4 | 5.3, 5.2, 3.0 |
| loop | 19.4, 23.4, 16.0 | 19.5, 22.8, 15.3 |
| noise | ss only, 7.9 | ss only, 4.4 |
| drift | 8.4, 6.5, 8.4 | |
| logic | 0.0 (no corner) | 0.0 (no corner) |
| flow | 5.4 (no corner) | 4.8 (no corner) |

| Step | 7e7bb4c | fec1af6 |
|---|---|---|
| spec check, set by the ss loop | 1409 s (23.5 min) | 1373 s (22.9 min) |
| planted faults, each caught | 496 s (4 faults) | 465 s (4 faults) |
| whole `.ci/run`, wall time | 32.4 min | 31.2 min |
| result | 457 passed, 0 failed, SIGNOFF PASS | 418 passed, 0 failed, SIGNOFF PASS |

- The loop jobs' transistor settling runs took 671, 946 and 571 s of analysis at tt, ss and ff (loop_analysis_s), against 729, 959 and 540 s at fec1af6. The held loop with sensed supplies, which gives the power by block, added 90 s to the tt job alone.
- The drift bench prints its own time (drift_bench_s) of 505, 395 and 504 s beside the other jobs. With the osc and model benches beside it at tt, on the 2.5 ns oscillator runs it had before, it took 284 s.
- The osc and noise benches grew with the longer oscillator runs and the five-cycle kick spacing of the noise bench.
- CI aims at 30 minutes on 8 cores and took 32.4. The ss loop job sets the spec step, and the faults step follows it.
