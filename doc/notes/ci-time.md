# CI time by bench

`.ci/run` runs `signoff run signoff/eislock.toml` with its eighteen bench jobs side by side on 8 cores, then the four planted faults. Each time below runs from the bench's command line to the last line of its log, both written by signoff. The latest run is of commit ea113fd (the 512-cycle lock detector, the model's step on its reference and the fine run from each cold start's close) on a clean clone with an empty HOME and nothing else running. The middle column is the run of commit 5a3e38d, the same but for the cold start reading its close from probe waveforms, with two closing runs of the loop bench (ss and ff, one thread each, outside CI) beside it for its whole length.

| Bench | tt, ss, ff at ea113fd (min) | tt, ss, ff at 5a3e38d (min) | tt, ss, ff at 400817e (min) |
|---|---|---|---|
| osc | 7.7, 7.4, 7.7 | 6.6, 6.6, 6.9 | 6.2, 5.9, 6.4 |
| pump | 2.2, 2.2, 2.5 | 2.1, 2.0, 2.3 | 1.8, 1.7, 2.0 |
| model | 5.3, 11.0, 6.9 | 5.9, 10.2, 6.1 | 3.5, 8.1, 4.6 |
| loop | 26.8, 29.1, 24.0 | 22.2, 23.1, 19.3 | 22.1, 23.9, 19.6 |
| noise | ss only, 10.1 | ss only, 8.7 | ss only, 8.0 |
| drift | 10.6, 8.3, 9.6 | 9.0, 6.3, 7.9 | 9.1, 7.1, 8.7 |
| logic | 0.0 (no corner) | 0.0 (no corner) | 0.0 (no corner) |
| flow | 7.3 (no corner) | 7.5 (no corner) | 5.9 (no corner) |

| Step | ea113fd | 5a3e38d | 400817e |
|---|---|---|---|
| spec check, set by the ss loop | 1748 s (29.1 min) | 1388 s (23.1 min) | 1435 s (23.9 min) |
| planted faults, each caught | 639 s (4 faults) | 492 s (4 faults) | 420 s (4 faults) |
| whole `.ci/run`, wall time | 42.2 min | 33.3 min | 33.2 min |
| result | 520 passed, 0 failed, SIGNOFF PASS | 516 passed, 0 failed, SIGNOFF PASS | 486 passed, 0 failed, SIGNOFF PASS |

- The run of ea113fd was slower in every bench, the unchanged ones too. Its loop jobs ran the same decks as at 5a3e38d and took 880, 1124 and 760 s of analysis at tt, ss and ff (loop_analysis_s), against 730, 900 and 621 s at 5a3e38d and 724, 940 and 623 s at 400817e. The machine ran about 20% slower in that hour, so we take the 5a3e38d run as the measure of the change. Every figure of the two runs is the same but for the settling times from the close, which move by one or two reference cycles at some N, since the release phase is now read from the digital nodes.
- The model bench now runs a fine step run from each cold start's close, four a corner, until two 20-cycle windows agree. These runs took 6 to 10 s each at tt and ff and 13 to 21 s at ss in the run of 5a3e38d (from their folders' times). Alone at tt the bench took 239 s at 5a3e38d and 185 s at 51956d0, and the oscillator sweeps of the same bench varied by 20% between two runs alone.
- CI aims at 30 minutes on 8 cores. It took 33.3 minutes at 5a3e38d and 42.2 at ea113fd. The ss loop job sets the spec step, and the faults step follows it.

## Runs with the fractional divider and modulator

The run of commit e3c2990 (the quieter loop with the fractional mode's first part: the div bench at tt, ss and ff, the modulator in the logic and flow, and a fifth planted fault) on a clean clone with an empty HOME ended SIGNOFF OPEN with jitter_target the one open item, 625 unit tests passed and all five faults caught. Only a diagnosis of one thread at nice 10 ran beside it for its first 35 minutes.

| Bench | tt, ss, ff at e3c2990 (min) |
|---|---|
| osc | 9.9, 9.3, 10.0 |
| pump | 4.0, 2.5, 4.3 |
| model | 6.7, 10.0, 7.9 |
| loop | 32.1, 26.8, 28.4 |
| noise | 14.0, 13.8, 13.1 |
| drift | 11.6, 10.3, 11.9 |
| div | 8.6, 8.6, 8.4 |
| logic | 2.4 (no corner) |
| flow | 7.9 (no corner) |

| Step | e3c2990 |
|---|---|
| spec check, set by the tt loop | 2209 s (36.8 min) |
| planted faults, each caught | 1392 s (5 faults) |
| whole `.ci/run`, wall time | 62.4 min |

- Twenty-three bench jobs share 8 cores, against twenty before the div bench, and the noise bench runs at every corner. The tt loop job, which also holds the loop for its power by block, sets the spec step.
- The faults step grew from 1023 s (run of 7e7f921) to 1392 s with the fifth fault.
- CI aims at 30 minutes on 8 cores and now takes about twice that. The spec step alone is over 30 minutes, so the aim needs the longest benches themselves to shrink, not only more cores. We have not yet split their time by run.

## Runs on the quieter loop

- The run of commit 681d265 on a clean clone with an empty HOME took 1907 s in its spec step, against 1748 s at ea113fd, with the noise bench now at tt, ss and ff (about 10 minutes each alone) and the osc bench about 2 minutes longer at each corner for its supply pushing. It ended the spec step with errors (the drift bench at ss, and the attempt records of jitter_target given as text where signoff reads files), and its faults step failed when we removed its clone for the next run.
- The run of commit df4ff61 was stopped after 27 minutes, once its pump bench at ff had failed.
- The run of commit 7e7f921 on a clean clone with an empty HOME ended SIGNOFF OPEN (jitter_target open) with 585 unit tests passed and the signoff run counted as the 586th. Its spec step took 2743 s and its faults step 1023 s, and the whole `.ci/run` 64.6 minutes. It ran beside `make crossings` (three jobs), from its 49th minute `make wireload` (three jobs), and up to four single-thread ngspice runs and two flow runs of other work, so it is no measure of CI alone. The noise bench took 14 to 19 minutes a corner there (bench_s).
- The run of commit 9c98f1c took 2916 s in its spec step, with a sweep of `make crossings` (three jobs) and three single-thread ngspice runs beside it. The model bench at ss and the drift bench at ff passed their 15 minute time-outs there (the model bench at tt took 11.7 minutes and the drift bench at tt 14.8), and the noise bench at ss took 20.3 minutes against its 30. The time-outs of the osc, model, drift, noise and flow benches are now about twice their times in that run (30, 30, 30, 45 and 25 minutes).

## Earlier runs

At 400817e, against 7e7bb4c:

- The loop jobs now hold the loop until the pump's boosters are still, and release at 57.4, 54.5 and 63.8 ns at tt, ss and ff, where the held period alone let them go at 37.4, 49.5 and 28.8 ns. Their settling runs took 724, 940 and 623 s of analysis (loop_analysis_s), against 671, 946 and 571 s at 7e7bb4c. The alignment runs also read the two booster outputs every 5 ns. The held loop with sensed supplies, which gives the power by block, took 129 s of the tt job.
- The drift bench printed drift_bench_s of 544, 424 and 525 s beside the other jobs.
- A run of commit 6a56ec8, the same benches beside six closing runs and four crossing runs of the loop bench for its first 26 minutes, took 37.8 minutes with a spec step of 1721 s. Its figures equal those of 400817e.
- A run of commit ce30a62, which moves only the check that edges rise into one procedure, took 31.3 minutes under the same conditions, with a spec step of 1351 s and faults of 375 s, and gave the same figures.
- CI aims at 30 minutes on 8 cores and took 33.2. The ss loop job sets the spec step, and the faults step follows it.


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
