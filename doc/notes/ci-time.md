# CI time by bench

`.ci/run` on a clean clone with an empty HOME ran `signoff run signoff/eislock.toml` with its thirteen bench jobs side by side on 8 cores. While it ran, two other loop runs of about 30 minutes each shared the machine for its first 20 minutes, so these times are on the high side. Each time runs from the bench's command line to the last line of its log, both written by signoff.

| Bench | tt (min) | ss (min) | ff (min) |
|---|---|---|---|
| osc | 12.0 | 11.4 | 13.2 |
| pump | 5.9 | 5.7 | 6.7 |
| model | 7.4 | 6.6 | 5.4 |
| loop | 33.2 | 37.7 | 29.2 |
| logic | 0.1 (no corner) | | |

- The spec check took 2263 s (37.7 minutes), set by the ss loop. The model benches started only once osc and pump jobs had freed cores, and the ff loop started with them.
- The planted faults then reran their rows, the pump bench and the model bench at every corner and the logic bench once, in 439 s. Each of the three was caught.
- The whole `.ci/run` took 45.7 minutes of wall time and 157 minutes of user CPU, and ended "181 passed, 0 failed" with SIGNOFF OPEN.
- CI aims at 30 minutes on 8 cores. The loop bench alone misses it at ss and tt. Inside the loop job the transistor settling run took 18.2, 21.9 and 14.5 minutes of analysis at tt, ss and ff (loop_analysis_s of this run, doc/notes/loop-cpu-time.md), and the steady release, the two settling windows and the 100 compared cycles that the model comparison needs are what made it longer than the first issue's 12 to 17 minutes.
- The model bench aims at 5 minutes of one thread. It took 5.4 to 7.4 minutes here beside the other jobs, and 3.2 to 5.3 minutes with fewer jobs beside it (doc/model.md).
