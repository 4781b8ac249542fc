# CI time by bench

## CPU time of the whole run

`.ci/run` prints its wall time and the CPU time, user and system, of everything it ran (the shell's `times`). Every bench prints bench_cpu_s, its own CPU time with that of the runs it waited for. The run before the changes is of commit fcf0c27, which only added these prints to the benches of f921ffb and later. The run after is of commit 63db640. Both ran by `.ci/run` on a clean clone with an empty HOME and nothing else on the machine.

| Bench | CPU tt, ss, ff at fcf0c27 (s) | CPU tt, ss, ff at 63db640 (s) | Sum before, after (min) |
|---|---|---|---|
| osc | 551, 486, 566 | 284, 273, 302 | 26.7, 14.3 |
| pump | 225, 144, 218 | 44, 48, 50 | 9.8, 2.4 |
| mismatch | not a bench | 68, 48, 67 | 0, 3.1 |
| model | 379, 519, 384 | 236, 227, 229 | 21.4, 11.5 |
| fit | not a bench | 87, 98, 118 | 0, 5.0 |
| loop | 1574, 1279, 1366 | 992, 785, 1141 | 70.3, 48.6 |
| noise | 648, 610, 695 | 669, 607, 717 | 32.6, 33.2 |
| drift | 471, 413, 511 | 403, 329, 430 | 23.2, 19.4 |
| div | 457, 469, 489 | 493, 467, 512 | 23.6, 24.5 |
| logic | 138 (no corner) | 128 (no corner) | 2.3, 2.1 |
| flow | 766 (no corner) | 755 (no corner) | 12.8, 12.6 |

| Step | fcf0c27 | 63db640 |
|---|---|---|
| spec check, wall | 1922 s (32.0 min) | 1555 s (25.9 min) |
| spec check, CPU of the benches | 222.7 min | 176.8 min |
| planted faults, wall | 1278 s (21.3 min, 5 faults) | 280 s (4.7 min, 5 faults) |
| planted faults, CPU of the benches | 45.6 min (model 21.4, flow 11.7, pump 8.2, logic 4.4) | 22.6 min (flow 11.4, fit 4.6, logic 4.4, pump 2.1) |
| whole `.ci/run`, wall | 55.4 min | 32.8 min |
| whole `.ci/run`, CPU | 270.7 min | 201.8 min |
| result | 635 passed, 0 failed, SIGNOFF OPEN | 648 passed, 0 failed, SIGNOFF OPEN |

- The budget is 180 CPU-minutes with a goal of 150. The run of 63db640 took 201.8, so the budget is still missed and stands in signoff/pending with this figure. The loop (48.6 min), the noise bench (33.2), the div bench (24.5), the flow with its fault (24.0) and the drift bench (19.4) are now most of it.
- No job takes over 30 minutes of one thread. The faults step runs its five faults side by side and each fault's corners one after another, and now takes 4.7 minutes on eight cores.
- The run of commit 5410e3a, the same benches with two procedures shared and notes added, gave every row's figure the same and took 216.6 CPU-minutes and 34.5 minutes of wall time, so whole runs of the same work differ by about 7% in CPU time.
- CPU time depends on what else runs. The pump bench at tt took 225 s in the whole run of fcf0c27 and 164 s beside two other benches, with every figure the same. Only whole runs are compared here.

### What changed

| Lever | Where | Effect on the figures |
|---|---|---|
| Operating points from the nominal one as a `.nodeset`, by plain Newton in place of gmin stepping from zero | the 32 seeds' currents and levels (`mismatch::run`), the pump current sweep (`model::icp`) | in the fourth digit, inside the solver's tolerance |
| The 32 seeds in a bench of their own (`mismatch`, with its own row since signoff runs only the benches that a row reads), so the pump fault reruns the pump's own rows | pump bench | none |
| A bench `fit` with the loop equations at the band and trim of the count rules, and the C1 fault aimed at its phase margin row | model fault | the model bench keeps its rows |
| A short sweep point too slow for three edges is run long alone, not the whole batch | `model::sweep`, at ss in the model bench | the ss band curves come from the same runs as at tt and ff |
| Band sweeps on the model's short runs (3.5 ns at 2 ps) | osc bench (48 points and the fine sweep), loop bench (16 points and the fine sweep) | see below |
| The fine sweep takes its 0.25, 0.35 and 0.45 V points from the band sweep | osc bench | none, the same runs |
| Only the bands that the band searches reach | drift bench, 54 of 96 band points at tt | none |
| 50 points a vco cycle, 3.125 ps at 6.4 GHz, in the held and settling runs, and 2 ps again where a run stops with a time step too small | loop bench, 3.125 ps at tt and ss, 2 ps at ff | see below |

Tried and not kept:

- 50 points a cycle in the oscillator sweeps. At a 4 to 10 ps step limit the ring decks stopped with a time step too small during the supply ramp (tt and ss, bands 8 and 15), so the sweeps keep 1 and 2 ps.
- The noise bench's held PLL at 3.125 ps. Its period moved by over 100 ppm in the last eight cycles at tt, so its power run keeps 2 ps.
- The settling run going on from the held run that found its steady cycles, which saved one held run a corner. A source altered in a paused run keeps its old breakpoints (ngspice sources altered in a paused run, design notes).
- The flow at one thread. It took 777 s of CPU against 766 s at four threads.

### Figures

Every row before and after, at every corner, is in ci-time-rows.md. The old osc, pump and model benches run again at tt on fcf0c27 gave every figure to the printed digit, so any move is a change of measurement. The noise, div, pump, logic and flow figures did not move. The drift bench's figures moved by 0.002 MHz at most, from its pump currents' new start, and the seeds' figures, now in the mismatch bench, in the fourth digit.

- osc. The band sweep now reads the short runs that the model bench uses. range_top fell by 0.09%, 0.06% and 0.14% at tt, ss and ff, band_overlap rose by 0.01 to 0.04%, and Kvco near 6.4 GHz fell by 0.15% at tt. The 6.4 GHz lock control moved by 0.02 mV at ff, and supply_pushing there by 2.2% (0.1197 to 0.1171 GHz/V), since a 10 mV step moves that clock by about 1.2 MHz in 6.4 GHz. We keep the short runs. They are the plan's lever and the rows hold far inside their limits.
- model. At ss the band curves now come from the short runs too. The cold start at N = 14 then ends its search on band 2 with trim 9, in place of band 1 with trim 7, and its bandwidth is 10.61 MHz in place of 11.72. Elsewhere the pump current moved in the fifth digit and the bandwidth and phase margin by 0.01 at most.
- loop. The step of the held and settling runs and the short fine sweep moved the figures at tt and ss. At ff the run falls back to 2 ps, releases 5 ns earlier from the new preset, and moved by 0.08 dB in spur and 0.01 in the other rows. Against a run at 1 ps (tt, the loop bench of commit 008ac6b with its step set to 1 ps, whose band, trim and mismatch offset equal the old bench's), the static phase error is not converged in the step.

| Loop at tt, N = 16 | 1 ps | 2 ps (before) | 3.125 ps (after) |
|---|---|---|---|
| static_phase_error_nominal_ps | 2.041 | 2.348 | 2.203 |
| static_phase_error_ps (row, max 15) | 5.224 | 5.531 | 5.386 |
| agreement_pct (row, max 20) | 3.03 | 3.43 | 5.33 |
| settle_ns | 230.0 | 247.5 | 257.5 |
| ripple_mv | 0.1193 | 0.1096 | 0.1057 |
| spur_dbc | −51.91 | −52.65 | −52.98 |
| power_mw | 7.630 | 7.612 | 7.604 |
| analysis time of the settling run (s) | 1492 | 813 | 624 |

The step of 3.125 ps reads the static phase error nearer the 1 ps run than 2 ps did, and the agreement and ripple further from it. We keep it. Each row stays far inside its limit at each step, and the 2 ps run was not converged either. At ss the nominal static phase error moved from 0.369 to 0.173 ps and the agreement from 8.68 to 4.01%, with the release two cycles later (44.47 to 49.46 ns), since the preset from the short fine sweep found its steady cycles later.

## Earlier runs by wall time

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
