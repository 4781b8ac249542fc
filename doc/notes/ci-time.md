# CI time by bench

`.ci/run` runs `signoff run signoff/eislock.toml` with its thirteen bench jobs side by side on 8 cores, then the three planted faults. We ran it twice on clean clones with an empty HOME, with the same figures both times. In the first run two other loop runs of about 30 minutes each shared the machine for its first 20 minutes. The second ran alone. Each time below runs from the bench's command line to the last line of its log, both written by signoff.

| Bench | tt (min) | ss (min) | ff (min) | tt, ss, ff in the first run (min) |
|---|---|---|---|---|
| osc | 7.1 | 6.7 | 6.6 | 12.0, 11.4, 13.2 |
| pump | 3.6 | 3.1 | 3.4 | 5.9, 5.7, 6.7 |
| model | 4.0 | 3.9 | 3.9 | 7.4, 6.6, 5.4 |
| loop | 24.7 | 29.6 | 23.3 | 33.2, 37.7, 29.2 |
| logic | 0.1 (no corner) | | | 0.1 |

| Step | Second run | First run |
|---|---|---|
| spec check, set by the ss loop | 1776 s (29.6 min) | 2263 s (37.7 min) |
| planted faults: pump and model at every corner, logic once, each caught | 450 s | 439 s |
| whole `.ci/run`, wall time | 37.7 min | 45.7 min |
| user CPU | 140 min | 157 min |
| result | 181 passed, 0 failed, SIGNOFF OPEN | the same |

- CI aims at 30 minutes on 8 cores and takes 37.7. The ss loop job alone is 29.6 minutes. Inside it the transistor settling run took 18.6 minutes of analysis (loop_analysis_s 1116, and 899 and 771 s at tt and ff), and the steady release, the two settling windows and the 100 compared cycles that the model comparison needs are what made it longer than the first issue's 12 to 17 minutes (doc/notes/loop-cpu-time.md).
- The model benches start only once osc and pump jobs free cores, and the ff loop starts with them.
- The model bench aims at 5 minutes of one thread and took 3.9 to 4.0 minutes (bench_s 242, 235 and 234 s at tt, ss and ff).
