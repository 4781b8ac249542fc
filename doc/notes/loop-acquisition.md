# Acquisition from 3% off frequency

`make loop CORNER=tt N=16 FSTEP=3` runs the loop bench with the held loop preset 3% above N·fref and no phase step. The first reference edge meets a feedback edge, so the loop has to pull in the whole frequency error. The CI figures come from the phase step run without FSTEP, which this option leaves unchanged. It is recorded here and is not part of CI. The runs below are of that first placement. The bench now places the first edges of an acquisition run as far apart as the sequencer allows, and the closing runs from the middle level are in doc/notes/loop-closing-step.md.

## Result at tt on the repaired cells (schematic)

`make loop CORNER=tt N=16 FSTEP=3` on the repaired pump, detector and bias cells, band 2 and code 21 (ΔC = 69), run beside other jobs.

| Figure | Value |
|---|---|
| Held start against 1.03·N·fref | −2.1 ppm |
| Release | 41.2 ns |
| Locked | 1 |
| Lock time from the release | 458.7 ns |
| Phase error, largest lead of fb | −501.5 ps |
| Phase error, largest lag of fb | +0.92 ps |
| Static phase error at lock | 0.90 ps (0.90 ps in the step run at tt) |
| vctrl | 0.3532 V preset, 0.3291 V lowest, 0.3547 V highest, 0.3368 V locked |
| dump | 0.3360 V lowest, 0.3589 V highest, at most 19.2 mV from vctrl |
| Ripple, spur, power | 0.183 mV, −52.2 dBc, 5.566 mW |
| Time points, analysis, whole job | 314,035, 1914 s, 2546 s (beside other runs) |

The loop pulls in the 3% error without a cycle slip and without overshoot, and the dump node stays within 19.2 mV of vctrl through the pull-in, against 164 mV on the first pump below. The dump buffer's tail of three times Icp (doc/notes/pump-dump-offset.md) carries the one-sided current.

## Result at tt on the first cells (schematic)

This run used the first-cut pump, detector and bias cells, with the bias cell's old preset levels (0.250, 0.350 and 0.450 V at tt), so the trim was code 14 (ΔC = 85).

| Figure | Value |
|---|---|
| Held start against 1.03·N·fref | −6.2 ppm, after two alignment runs |
| Release | 41.2 ns |
| Locked | 1 |
| Lock time from the release | 438.7 ns |
| Phase error, largest lead of fb | −630.2 ps, about 55 ns after the release |
| Phase error, largest lag of fb | +14.35 ps, about 310 ns after the release |
| Static phase error at lock | 9.49 ps (8.11 ps in the step run at tt) |
| vctrl | 0.3535 V preset, 0.3298 V lowest, 0.3368 V locked |
| dump | 0.3388 V lowest, 0.4936 V highest, up to 163.5 mV above vctrl |
| Ripple, spur, power | 0.234 mV, −50.0 dBc, 5.385 mW |
| Time points, analysis, whole job | 301,419, 1546 s, 2020 s (beside another run) |

The loop locks without a cycle slip. The phase error is linear throughout, since its largest excursion is a quarter of the reference period.

## Dump node during acquisition

- Seen: while the detector issues long down pulses, dump rises from 7 mV below vctrl to 0.494 V in about 90 ns, 164 mV above vctrl. It falls back over the next 150 ns and is still 2.8 mV above vctrl at 590 ns. After the pull-in the phase error overshoots to +14.35 ps and creeps back by about 0.004 ps a cycle, so the lock figure read 9.49 ps against 8.11 ps in the step run.
- Cause: during a down pulse the idle up source (29 µA at code 14) steers into dump, and only the dump buffer can take it out, which it does not do at that current. The up side is then left with 0.21 V of headroom, less than at the top of the control range, and every edge shares the charge stored on dump with vctrl until dump recovers.
- Fix: the dump buffer carries the largest Icp one-sided in both directions, with a tail of three times Icp. The run on the repaired pump above keeps dump within 19.2 mV of vctrl.
- The settling judgement passed at 438.7 ns although the error was still creeping, because 0.004 ps a cycle moves the mean of the next window by only 0.08 ps. The static error of an acquisition run is therefore not a sign-off figure.

## Running it

`make loop` passes `--at fstep=$(FSTEP)` only when FSTEP is given, and the bench reads it as SIGNOFF_FSTEP. It then also prints lock_time_ns, the extremes of vctrl and dump after the release, their largest distance, and the extremes of the phase error. It prints no model comparison and no mismatch figures, so signoff reports the rows static_phase_error and model_agreement as not measured and make exits non-zero.
