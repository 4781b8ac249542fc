# Closing step from the middle level

The sequencer closes the loop from the middle preset level in the band that the search chose. The start is then off frequency by the band's distance from the target at that level, and the detector's first comparison can be far from zero. We ran the transistor loop from the worst and the second-worst closing case of each corner. With hold dropped just after a rising reference edge two of the six slipped a cycle. The sequencer now drops hold on the falling edge, and all six close without a slip.

## Closing cases

The drift bench prints, for each supply, N and calibration temperature, the picked band's frequency at the middle level against N·fref ("closing" lines). Where two bands count within one count of the window it takes the one further off, since the search may end on either. We read the two largest of each corner from `make drift` at tt, ss and ff on commit b6f03c2 (schematic, 3.5 ns oscillator runs).

| Corner | Case | Supply | Calibration and run | N | Band | Start |
|---|---|---|---|---|---|---|
| tt | worst | 0.665 V | −40 °C | 14 | 4 | +4.86% |
| tt | second | 0.665 V | 25 °C | 14 | 4 | +4.81% |
| ss | worst | 0.665 V | 25 °C | 16 | 1 | −7.31% |
| ss | second | 0.665 V | −40 °C | 16 | 0 | +7.11% |
| ff | worst | 0.735 V | 125 °C | 10 | 15 | +11.34% |
| ff | second | 0.735 V | 25 °C | 10 | 15 | +7.54% |

- Each run is `make loop CORNER=.. N=.. FSTEP=.. AT=".." BAND=..` at the case's supply and temperature, so it closes at the temperature where it was calibrated. In four of the six cases the bench's nearest band was the other band of a tie, so BAND names the one of the table.
- The bench presets the held loop to FSTEP percent from N·fref on the band's fine sweep, which put the start within 0.8 mV of the middle level (closing_error_mid_pct agrees with FSTEP within 0.02%).
- The bench releases the detector once the held period and the pump's boosters are steady (doc/notes/loop-cold-release.md). A closing that slips a cycle, or is not within 1 ps of its final error 1.5 µs after the release, fails.

## First runs, hold dropped after a rising edge

The sequencer then dropped hold one clock-to-output after a rising reference edge. The detector could see the next feedback edge first, leading the next rising edge by nearly a period. The bench placed the feedback edge 100 ps after the release, 150 ps after the rising edge, so it led by 2.35 ns. A slow start had the mirror image. These runs are of commit c35fc0a.

| Case | Peak error | Slips | Within 1 ps after | Result |
|---|---|---|---|---|
| tt worst, +4.86% | −2371.5 ps | 0 | 252.5 ns | met |
| tt second, +4.81% | −2366.3 ps | 0 | 307.5 ns | met |
| ss worst, −7.31% | +2292.9 ps | 0 by 755 ns | not reached when stopped | stopped with the error at +2.7 ps |
| ss second, +7.11% | −2449.5 ps | 1 | | failed |
| ff worst, +11.34% | −2481.6 ps | 1 | | failed |
| ff second, +7.54% | −2396.4 ps | 0 | 280.0 ns | met |

- Seen: both fast starts of 7% and more slipped within the first few cycles. ff at +7.54% came within 104 ps of a slip.
- Cause: with the feedback edge 2.35 ns ahead, only 150 ps were left before a second feedback edge would come ahead of the reference edge. A start 7 to 11% fast gains about 165 to 255 ps a cycle on the reference. The long first down pulse slows the ring through R1 only while it lasts, so the error passed a period before the loop caught up.
- The two ss runs were stopped once the repair below was in, the slow one 755 ns after its release with no slip and 2.7 ps left.

## Repair

Hold now drops on the falling reference edge, half a period before the next rising edge (eislock_seq). The detector's first comparison then lies within about half a period either way. preset still opens on the rising edge, so vctrl floats for half a cycle with the detector held and the pump never drives against the switch. The logic bench passes its 26 cases and the flow meets timing at both library corners.

The worst start on the fast side is now a feedback edge just after the release, leading by 1.1 ns. On the slow side it is a feedback edge just before the release, so the rising edge leads the next one by half a period and the slow period's excess. The bench places both that way.

We did not repair it in the band plan or the pump. The band plan would have to bring every closing error under about 5%, where the tt runs stayed 130 ps from a slip, and the bank's steps of up to 13.8% leave errors of twice that at the ends of the range. A larger pump current after the close would need the sequencer to switch the trim while the loop pulls in. The slip came from the start phase, and the falling-edge release halves the worst start in every case.

## Runs after the repair

`make loop` on commit 19b52b2 (schematic), six runs side by side with other jobs.

| Case | Start error | Peak error | Slips | Within 1 ps after | Dump from vctrl, largest and at lock | Result |
|---|---|---|---|---|---|---|
| tt worst, +4.86% | −1099.8 ps | −1167.3 ps | 0 | 376.2 ns | 17.9 mV, 1.3 mV | met |
| tt second, +4.81% | −1099.8 ps | −1158.1 ps | 0 | 411.2 ns | 21.8 mV, 2.4 mV | met |
| ss worst, −7.31% | +1418.4 ps | +1572.7 ps | 0 | 716.2 ns | 19.6 mV, 0.3 mV | met |
| ss second, +7.11% | −1099.9 ps | −1425.8 ps | 0 | 733.7 ns | 16.5 mV, 1.2 mV | met |
| ff worst, +11.34% | −1099.9 ps | −1715.6 ps | 0 | 313.7 ns | 34.5 mV, 8.7 mV | met |
| ff second, +7.54% | −1099.9 ps | −1307.1 ps | 0 | 326.2 ns | 26.0 mV, 4.1 mV | met |

- The start error is the detector's first comparison, negative where the feedback edge leads. The peak is the largest of any cycle. The dump node figures are the largest distance from vctrl after the release and the mean of the last 20 cycles.
- ff worst, the largest peak, is in doc/closing_step.png: phase error and the cycle means of vctrl and dump against time from the release.

![Closing step at ff, 125 °C, N = 10](../closing_step.png)

## Model on the same axes

The model now starts a closing run as the transistor loop does, at the same frequency error with its release and first compared edge placed from the transistor run's (doc/notes/loop-model-agreement.md). We reran the worst case of each corner with the model beside it, `make loop ... FSTEP=.. AT=".." BAND=..` on commits b7cad3f (tt) and 6f41973 (ss, ff), schematic transistor loop against the behavioural model. The transistor figures equal those of the runs after the repair above.

| Case | First comparison (ps) | Peak, transistors and model (ps) | Within 1 ps after, transistors and model (ns) | Slips | acquisition_agreement_pct |
|---|---|---|---|---|---|
| tt worst, +4.86% | −1099.8 | −1167.3, −1164.2 | 376.2, 381.2 | 0, 0 | 0.63 |
| ss worst, −7.31% | +1418.4 | +1572.7, +1572.1 | 716.2, 703.7 | 0, 0 | 0.27 |
| ff worst, +11.34% | −1099.9 | −1715.6, −1712.7 | 313.7, 306.2 | 0, 0 | 0.51 |

- The agreement is the largest difference of the two trajectories over the whole pull-in, each referred to its own final value, as a share of the transistor run's peak. The model follows the pull-in within 0.7% of its peak at every corner, so the model's bandwidth and phase margin describe the closing step too.
- The model's cold start closes from its own band at the middle level, and its fine run from the close settles 271 to 806 ns after it (model bench in the signoff run of `.ci/run` on commit ea113fd, doc/model.md).

## Not covered

- The second-worst case of each corner was not rerun with the model.
- The acquisition run prints no phase-step agreement and no mismatch term, so signoff reports the step run's rows static_phase_error and model_agreement as not measured and `make loop FSTEP=..` exits 1 after the bench itself has exited 0.
