# Static phase error

## Nominal devices

The transistor loop on the first pump settled with feedback 7.92 ps behind the reference at tt (loop bench, 5.46 ps at ss and 8.77 ps at ff), more than the 6 ps systematic budget of the error stack.

- Most of it was charge that the steering switches moved into the output with the detector's real edges: −6.19 ps of pump time at tt and −5.99 ps at ss (pump bench detector_offset_ps, whose sign is the net charge's, the opposite of the loop's phase error). At ff the earlier note gave −5.65 ps and the bench reads −4.65 ps on the same cells today.
- With halved steering switches (pump-switch-charge) the pump bench now reads 0.38 ps at tt, 0.73 ps at ss and −0.18 ps at ff.
- The transistor loop has not been rerun on the new pump and detector. Taking the old loop figures less the old pump figures, the loop should settle near 1.4 ps at tt, −1.3 ps at ss and 3.3 to 4.3 ps at ff. This is an estimate, not a loop run.

## Mismatch

The static phase error row adds the 3σ offset of the pump and detector. The pump bench's 32-seed mismatch run gives it at each corner (pump-mismatch-run).

| Corner | offset_3sigma_ps | current_mismatch_3sigma_pct | pulse_up_ps |
|---|---|---|---|
| tt | 4.17 | 14.7 | 25.3 |
| ss | 4.87 | 11.9 | 33.7 |
| ff | 3.85 | 18.1 | 19.9 |

Against the first cells (18 to 27% current mismatch at 3σ and a 27 to 44 ps pulse, 7 to 8 ps at 3σ by the design review) the sources are now stacked for gate area (pump-source-matching) and the reset pulse is shorter (pfd-reset). With the estimate above, nominal plus 3σ comes to about 6 ps at tt and ss and 7 to 8 ps at ff, against the 12 ps target and the 15 ps row. The loop bench's own figure with these cells is still to come.

Figures are schematic, from the pump bench (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`) and the earlier loop bench runs.

## Loop bench with mismatch

The loop bench adds the 3σ offset of 32 fixed seeds of pump and detector mismatch (mismatch::run with the parts currents and detector) to the magnitude of its own nominal error, and prints static_phase_error_ps.

| Run | Corner | Nominal (ps) | 3σ offset (ps) | static_phase_error_ps |
|---|---|---|---|---|
| first-cut bias and pump, code 14 | tt | 8.108 | 11.166 | 19.275 |
| first-cut bias and pump, code 25 | ss | 4.291 | 11.996 | 16.287 |
| rebuilt bias, first-cut pump, code 21 | tt | 5.869 | 9.217 | 15.086 |
| repaired bias, pump and detector, code 21 | tt | 0.898 | 4.165 | 5.063 |
| repaired bias, pump and detector, code 31 (clamped) | ss | −0.910 | 4.868 | 5.778 |
| repaired bias, pump and detector, code 18 | ff | 1.984 | 3.853 | 5.837 |

- On the first-cut pump the row missed 15 ps at tt and ss. On the repaired cells every corner meets it with about 9 ps to spare, in line with the pump bench's estimate above.
