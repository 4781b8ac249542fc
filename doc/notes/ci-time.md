# CI time by bench

`.ci/run` runs `signoff run signoff/eislock.toml` with its fifteen bench jobs side by side on 8 cores, then the four planted faults. Each time below runs from the bench's command line to the last line of its log, both written by signoff. The latest run is of commit fec1af6 (logic flow, datasheet files, held-loop power at tt) on a clean clone with an empty HOME and nothing else running. The middle column is the run of commit c4823c6, which had one helper's pump runs on two cores beside it.

| Bench | tt, ss, ff at fec1af6 (min) | tt, ss, ff at c4823c6 (min) |
|---|---|---|
| osc | 4.1, 3.9, 4.4 | 7.8, 8.4, 8.3 |
| pump | 1.9, 1.8, 2.0 | 4.5, 3.8, 4.6 |
| model | 5.3, 5.2, 3.0 | 10.5, 8.7, 5.8 |
| loop | 19.5, 22.8, 15.3 | 32.0, 38.0, 27.2 |
| noise | ss only, 4.4 | ss only, 7.9 |
| logic | 0.0 (no corner) | 0.1 (no corner) |
| flow | 4.8 (no corner) | |

| Step | fec1af6 | c4823c6 |
|---|---|---|
| spec check, set by the ss loop | 1373 s (22.9 min) | 2281 s (38.0 min) |
| planted faults, each caught | 465 s (4 faults) | 596 s (3 faults) |
| whole `.ci/run`, wall time | 31.2 min | 48.9 min |
| result | 418 passed, 0 failed, SIGNOFF PASS | 340 passed, 0 failed, SIGNOFF OPEN |

- The loop jobs' transistor settling runs took 729, 959 and 540 s of analysis at tt, ss and ff (loop_analysis_s). The held loop with sensed supplies, which gives the power by block, added 84 s to the tt job alone.
- The flow bench runs the stock flow on 4 cores beside the other jobs. The layout fault runs it once more in the faults step.
- CI aims at 30 minutes on 8 cores and took 31.2. The ss loop job sets the spec step, and the faults step follows it. The earlier 48.9 minutes came mostly from the other runs beside it, which slowed every ngspice job.
