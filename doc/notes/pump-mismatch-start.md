# Operating point of the mismatch detector runs

The pump bench stopped at the crossing of slow devices, 0.665 V and −40 °C (`signoff sim signoff/eislock.toml pump --corner ss --at temp=-40`). The detector transient of mismatch seed 13 found no operating point. Gmin stepping, source stepping and ngspice's transient operating point all failed, and the last node voltages were NaN. Nominal mismatch there was 0.033%.

## Cause

A solver matter, not a circuit one. Seed 13 has a single operating point at that crossing, and the bias comes up to it from any start we tried.

| Check, seed 13 at ss, 0.665 V, −40 °C | Result |
|---|---|
| DC sweep of the supply from 0 to 0.665 V, bias and pump, up side on | Iu rises monotonically to 0.7893 µA (target 0.38·vdd/Rbias 0.7917 µA, seed 0 0.7888 µA), pump up current 25.83 µA (seed 0 24.77 µA) |
| Supply, enable and hold ramped together over 1 µs, detector in hold | ends on the operating point (iu_gate 0.36466 V in both) |
| Supply 0 → 0.665 → 0 → 0.665 V over 6 µs | both rising ramps give the same Iu within 0.02% from 0.5 V up, and there is no branch at zero current |
| Supply step of 100 ps | the bias reaches the operating point after about 200 ns |

With the kit's FinFET model, plain Newton iteration from zero converged on none of the decks we ran, not even on a chain of two inverters. ngspice then falls back on gmin stepping, which succeeds on most seeds. Each part alone (bias and pump, or the detector in hold) converged on all of seeds 0 to 232 at the crossing. The detector deck as a whole failed on seeds 13 and 59. Other solver settings only moved the failures to other seeds.

| Setting, detector deck, seeds 0 to 232 at the crossing | Failed seeds |
|---|---|
| as before | 13, 59 |
| `noopiter` | 172 |
| nodeset of the detector's logic nodes in hold | 126 |
| `rshunt = 1e12` | 114, 147 |
| DC sweep of the supply before the operating point | 57, 185, 216, 220 |
| nominal operating point as a nodeset | none, and no seed needed any stepping |

## Fix

`mismatch::run` and `mismatch::compare` now find the nominal operating point of the detector deck once, by the usual stepping. They give it to every seed's detector deck as a `.nodeset`. A nodeset only sets the first Newton iterate, so each seed still converges on its own operating point, in a few iterations and with no stepping. If the nominal point or a seed fails, the bench fails as before. Every seed and corner gets the same start, and no failed run is retried.

- On the 32 of seeds 0 to 32 at the crossing where gmin stepping converges, iu_gate and the pump's vbp_source from the nominal start match it within 1.6 µV.
- We did not take the supply ramp that made seed 13 run in an earlier trial. Its measured window, 0.5 to 1.2 ns, comes long before the bias settles. It read +0.755 ps for seed 13, against −2.426 ps from the operating point. A correct ramp would need about 200 ns of settling per seed.

## Figures

Schematic, pump bench, before and after this change. Each run took one thread, with other runs on the machine.

| Corner | pump_mismatch % | offset_3sigma_ps | detector_offset_ps | offset_mean_ps | Run time |
|---|---|---|---|---|---|
| tt, before | 0.068 | 4.660 | −0.202 | 0.129 | 179 s |
| tt, after | 0.068 | 4.660 | −0.202 | 0.129 | 154 s |
| ss, before | 0.254 | 5.799 | 0.258 | −0.453 | 167 s |
| ss, after | 0.254 | 5.799 | 0.258 | −0.452 | 150 s |
| ff, before | 0.038 | 4.203 | −0.728 | 0.468 | 180 s |
| ff, after | 0.038 | 4.203 | −0.728 | 0.468 | 173 s |
| ss, −40 °C, before | 0.033 | stopped at seed 13 | 1.289 | | 101 s to the stop |
| ss, −40 °C, after | 0.033 | 5.834 | 1.289 | −1.381 | 168 s |

- Every other printed figure of the bench is the same to the printed digit at tt, ss and ff. The one change, 0.001 ps in offset_mean_ps at ss, is of the size that the solver's tolerance on the operating point allows. We did not repeat a run of the same code to measure run-to-run scatter.
- With the library's new code, the detector decks of seeds 0 to 232 found their operating points at tt, ss, ff and at all five crossings of the crossings driver (operating points only, on headers written as signoff writes them). One seed of 1864 needed gmin stepping, and it converged.
