# CI time by bench

`.ci/run` runs `signoff run signoff/eislock.toml` with its fourteen bench jobs side by side on 8 cores, then the three planted faults. Each time below runs from the bench's command line to the last line of its log, both written by signoff. The latest run is of commit c4823c6 (widened ring, four-high pump sinks, noise bench) on a clean clone with an empty HOME, with one helper's pump runs on two cores beside it. The earlier columns are the second run of the first loop, which ran alone.

| Bench | tt (min) | ss (min) | ff (min) | tt, ss, ff before the noise bench (min) |
|---|---|---|---|---|
| osc | 7.8 | 8.4 | 8.3 | 7.1, 6.7, 6.6 |
| pump | 4.5 | 3.8 | 4.6 | 3.6, 3.1, 3.4 |
| model | 10.5 | 8.7 | 5.8 | 4.0, 3.9, 3.9 |
| loop | 32.0 | 38.0 | 27.2 | 24.7, 29.6, 23.3 |
| noise | | 7.9 | | |
| logic | 0.1 (no corner) | | | 0.1 |

| Step | Latest run | Before the noise bench |
|---|---|---|
| spec check, set by the ss loop | 2281 s (38.0 min) | 1776 s (29.6 min) |
| planted faults, each caught | 596 s | 450 s |
| whole `.ci/run`, wall time | 48.9 min | 37.7 min |
| user CPU | 192 min | 140 min |
| result | 340 passed, 0 failed, SIGNOFF OPEN | 181 passed, 0 failed, SIGNOFF OPEN |

- The noise bench took 475 s of one thread at ss (bench_s), under its 10-minute aim, beside the loop jobs.
- CI aims at 30 minutes on 8 cores and now takes 48.9. The ss loop job alone is 38.0 minutes, and its transistor settling run took 1541 s of analysis (1231 and 907 s at tt and ff) against 1116 s on the earlier ring. The widened ring's larger bank and the four-high pump stacks add devices and slow each time step.
- The model benches start only once osc and pump jobs free cores and share them with three loops, so their times (bench_s 634, 525 and 350 s) are over their 5-minute aim of one thread alone.
