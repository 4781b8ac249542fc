# CPU time of the loop bench

The whole loop deck is 196 transistors: bias 20, detector 32, pump 41, filter 10, oscillator 27, divide-by-two 12, divide-by-5-to-8 38, buffer 14, and the two-device spine repeater.

| Corner | Settled after (ns) | Time points | ngspice analysis (s) | Whole bench job (s) |
|---|---|---|---|---|
| tt | 185 | 126,194 | 505.5 | 681 (11.4 min) |
| ss | 327.5 | 201,932 | 801.3 | 1007 (16.8 min) |
| ff | 197.5 | 138,823 | 563.9 | 751 (12.5 min) |

- Source: the loop bench's own figures loop_timepoints, loop_analysis_s and job_wall_s in `signoff sim signoff/eislock.toml loop --corner tt` and `--corner ff`, and in `signoff run signoff/eislock.toml` (ss). The tt job took 682 s of user CPU by /usr/bin/time, one thread.
- A time point costs about 4.0 ms, close to the 4 ms expected for 200 devices.
- The job includes the oscillator sweeps (27 short runs), one or two 14 ns alignment runs and the settling run, which pauses every 25 ns from 150 ns to judge the window.
- Each corner's whole job stays under 25 minutes, so the loop runs as one transistor deck and not as the split form of a behavioural settling run with ten transistor cycles. A corner that never settles runs to 600 ns, about 25 minutes of analysis by the same rate.
