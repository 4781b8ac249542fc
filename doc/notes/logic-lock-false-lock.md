# False lock at a small frequency error

The lock detector asserted locked on a loop that was held off frequency. In the logic bench with the plant's feedback held 0.4% slow or fast of the reference from close, as a loop pinned at a rail would run, the detector saw lock 256 cycles after every close and lost it 69 to 213 cycles later. The sequencer then searched and closed again, five times in 8000 cycles, and never raised cal_fail (logic bench, Icarus, behavioural plant, on a scratch copy with the old window).

- Cause: lock needed the reference-minus-feedback difference within ±1 of a base for 256 cycles, and every miss took a new base. With a steady error e the difference steps once every 1/e cycles, so a base lasts between 1/e and 2/e cycles, and a base taken at a miss always comes just after a step. Any steady error under 2/256 = 0.78% therefore reached 256 cycles within ±1 at the latest on its second attempt.
- Fix: lock now needs 512 cycles on one base (eislock_lockdet). A miss still starts a new attempt with a new base and a fresh count, and a step to ±2 after lock is still a loss of lock. A base taken just after a step lasts 2/e cycles, the longest any base lasts, so 0.4% misses at about 500 cycles and a steady error of 0.4% or more never asserts locked. The sequencer's 1024-cycle time-out then raises cal_fail with the loop open.
- Cost: every cold start locks 256 cycles later, at 1559 to 1560 cycles (3.90 µs at 400 MHz) against 1303 to 1304 (3.26 µs), within the 5 µs limit. A 1024-cycle window would put it at about 5.2 µs, so we do not go longer. An attempt must also start within 512 cycles of close to end in lock before the time-out, where 768 were left before.

## Runs

Logic bench in Icarus on the behavioural plant (tt table, N = 16), with the 256-cycle detector on a scratch copy of rtl/ and tests/logic/ and with the 512-cycle detector of `signoff sim signoff/eislock.toml logic`. An attempt from a step is one whose base was loaded on the cycle where the difference stepped.

| Detector | held_slow_0p4pct | held_fast_0p4pct |
|---|---|---|
| 256 cycles | 5 locks in 8000 cycles, each after 256 cycles from close and lost after 78, 174, 193, 192 and 193 cycles, no cal_fail | 5 locks in 8000 cycles, each after 256 cycles from close and lost after 213, 69, 185, 69 and 185 cycles, no cal_fail |
| 512 cycles | attempts of 334 cycles from close, 500 from a step to its miss and 191 to the time-out, no lock, cal_fail 1024 cycles after close | attempts of 429 cycles from close, 500 from a step to its miss and 96 to the time-out, no lock, cal_fail 1024 cycles after close |

- Both held cases now pass, and miss on the 256-cycle detector with 8 of their 10 checks failed. The other 28 cases pass on both.
- The case checks that some attempt starts on a step and lasts at least 480 cycles, so a detector that misses early for another reason is caught. On a scratch copy whose detector took only 0 and +1 as steady, held_fast_0p4pct missed with attempts of 250 cycles.
- drift_into_rail slows the oscillator after lock at N = 10 until vctrl reaches vdd. Locked holds to the rail, drops 138 cycles after it, and the new search locks 1492 cycles after the drop on band 1, trim 6.

## Not covered

The transistor loop has not been run against the new window. Its six closing runs did not slip and peaked under one reference period (doc/notes/loop-closing-step.md), so the difference should stay within ±1 of the base taken at close and lock 512 cycles after it. This is an estimate, not a loop run.
