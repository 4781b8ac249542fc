# CPU time of the loop bench

The whole loop deck is 196 transistors: bias 20, detector 32, pump 41, filter 10, oscillator 27, divide-by-two 12, divide-by-5-to-8 38, buffer 14, and the two-device spine repeater.

| Run | Corner | Settled after (ns) | Time points | ngspice analysis (s) | Whole bench job (s) |
|---|---|---|---|---|---|
| alone | tt | 185 | 126,194 | 505.5 | 681 (11.4 min) |
| CI | tt | 167.5 | 126,200 | 544.4 | 752 (12.5 min) |
| CI | ss | 302.5 | 189,309 | 800.0 | 1018 (17.0 min) |
| CI | ff | 197.5 | 138,823 | 603.0 | 810 (13.5 min) |

- Source: the loop bench's own figures loop_timepoints, loop_analysis_s and job_wall_s. "Alone" is `signoff sim signoff/eislock.toml loop --corner tt` with nothing else running, which took 682 s of user CPU by /usr/bin/time, one thread. "CI" is `signoff run signoff/eislock.toml` in `.ci/run` on a clean clone, with the nine bench runs of the three corners side by side on 8 cores, so each thread ran slower. The alone run used an earlier alignment window, which is why its settling time differs.
- A time point costs about 4.0 ms alone and 4.2 to 4.3 ms in CI, against the 4 ms expected for 200 devices. The whole of `.ci/run` took about 18 minutes on this 8-core machine, with the ss loop the longest job.
- The job includes the oscillator sweeps (27 short runs), one or two 14 ns alignment runs and the settling run, which pauses every 25 ns from 150 ns to judge the window.
- Each corner's whole job stays under 25 minutes, so the loop runs as one transistor deck and not as the split form of a behavioural settling run with ten transistor cycles. A corner that never settles runs to 600 ns, 20 to 25 minutes of analysis at these rates.
