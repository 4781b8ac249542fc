# CPU time of the loop bench

The whole loop deck is 196 transistors: bias 20, detector 32, pump 41, filter 10, oscillator 27, divide-by-two 12, divide-by-5-to-8 38, buffer 14, and the two-device spine repeater. The bias and filter counts are those of the first-cut cells.

## Job

The bench runs these steps in one thread, one ngspice run at a time:

| Step | Runs | Time at tt | Time at ss |
|---|---|---|---|
| Preset levels and oscillator sweeps | 3 operating points, 16 band points at the middle level, 2 trim points, 11 fine points | 2.7 min | 2.0 min |
| Held alignment | one paused session a preset correction, about 45 ns each, two at every corner so far | 4.1 min | 4.4 min |
| Settling run | from the supply ramp to the release, then at least 102 cycles after the step and until settled | 14.2 min | 18.8 min |
| Model and mismatch | filter, pump current, reset pulse and the behavioural step, then 32 seeds of pump and detector | 2.2 min | 1.9 min |

## Runs

| Run | Corner | Settled after (ns) | Time points | ngspice analysis (s) | Whole bench job (s) |
|---|---|---|---|---|---|
| first issue, alone | tt | 185 | 126,194 | 505.5 | 681 (11.4 min) |
| first issue, CI | tt | 167.5 | 126,200 | 544.4 | 752 (12.5 min) |
| first issue, CI | ss | 302.5 | 189,309 | 800.0 | 1018 (17.0 min) |
| first issue, CI | ff | 197.5 | 138,823 | 603.0 | 810 (13.5 min) |
| steady release and two windows, no model or mismatch | tt | 202.5 | 174,565 | 919.1 | 1273 (21.2 min) |
| steady release and two windows, full job | tt | 202.5 | 174,565 | 832.3 | 1392 (23.2 min) |
| steady release and two windows, full job | ss | 347.5 | 252,438 | 1065.0 | 1627 (27.1 min) |
| acquisition, FSTEP=3 | tt | 438.7 (lock time) | 301,419 | 1546.0 | 2020 (33.7 min) |
| repaired cells, full job | tt | 242.5 | 199,804 | 1240.9 | 1773 (29.6 min) |
| repaired cells, full job | ss | 347.5 | 252,434 | 1243.4 | 1871 (31.2 min) |
| repaired cells, full job | ff | 195.0 | 171,391 | 893.6 | 1576 (26.3 min) |
| repaired cells, CI | tt | 242.5 | 199,804 | 1090.5 | 1994 (33.2 min) |
| repaired cells, CI | ss | 347.5 | 252,434 | 1313.0 | 2263 (37.7 min) |
| repaired cells, CI | ff | 195.0 | 171,391 | 867.9 | 1749 (29.2 min) |
| repaired cells, CI alone | tt | 242.5 | 199,804 | 898.9 | 1481 (24.7 min) |
| repaired cells, CI alone | ss | 347.5 | 252,434 | 1116.1 | 1776 (29.6 min) |
| repaired cells, CI alone | ff | 195.0 | 171,391 | 770.6 | 1400 (23.3 min) |

- Source: the loop bench's own figures loop_timepoints, loop_analysis_s and job_wall_s. The first-issue rows are from before the changes below, with the alone run under /usr/bin/time and the CI runs as nine bench jobs side by side on 8 cores. The CI rows of the repaired cells come from two runs of `.ci/run` on clean clones, the first beside other loop runs and the second alone (doc/notes/ci-time.md). The other later rows ran two or three bench jobs side by side on a machine that other jobs shared, with the first-cut cells unless marked, and user CPU time by /usr/bin/time was within 0.2% of the job's wall time.
- A time point costs 4.2 to 5.3 ms in these runs, against about 4 ms alone.
- The job grew by about 10 minutes at tt. The steady release adds about 35 ns before the release to every alignment run and to the settling run, the pair of windows needs 20 more cycles, and the comparison with the model keeps the run going for at least 100 cycles after the step, against about 75 before. The ss job now exceeds the 25 minutes that the run form allows for the whole transistor loop (27.1 and 31.2 min in these runs), and ff reached 26.3 min. The settling run itself, 22 min at ss, is the largest part, so the split form with a behavioural settling run may be needed at ss unless a run alone comes in under 25 min.
- The tt run on the repaired cells ran beside the ss run, an acquisition run and other jobs, with a load of about 11 on 8 cores, which is why its analysis took as long as the ss one.
