# Model agreement on the phase step

After the transistor run the loop bench runs the behavioural loop (model::step) at the same corner, band and trim, with the pump current at that code (model::icp), the filter fitted from an AC run of eislock_lf (model::filter) and the detector's reset pulse (model::reset_width). The model starts from its own equilibrium. Both phase-error trajectories are sampled at each reference edge from the first compared edge and referred to their own final values, and agreement_pct is their largest difference over the first 100 cycles as a percentage of the step (loopdesign::agreement_pct). The transistor run therefore lasts at least 100 compared cycles after the step and until it has settled.

## Static offset counted as a disagreement

- Seen: with a 30 ps step in both loops, agreement_pct read 27.49% at tt (loop bench, schematic and model, cells before the pump and bias repairs, code 14). The largest difference was at the first cycle, 8.25 ps.
- Cause: the transistor loop settles with fb 8.11 ps behind ref, so from a 30.09 ps start it moves only 21.98 ps towards its own equilibrium. The model has no such offset (final −0.24 ps) and moves the whole 30 ps. Referred to their own final values, the two trajectories begin 8.25 ps apart, which is the static offset and not a difference in the response.
- Fix: the model is given the transistor's displacement from its own final value (initial error minus static error) as its step, and the percentage is taken of that step. Both loops then start equally far from their own equilibrium.
- Rerun of the model part on the same transistor record (design bench, not kept): a model step of 21.98 ps gives agreement_pct = 5.06%. The largest difference, 1.11 ps, is at the tenth cycle, where the transistor loop decays a little more slowly. The model settles at 240 ns and the transistor loop at 202.5 ns, each by its own judgement.

With the rebuilt bias cell (levels 0.266, 0.350 and 0.427 V, code 21) and the first-cut pump, the loop bench read agreement_pct = 2.37% at tt, with a model step of 24.15 ps, the model settling at 227.5 ns and the transistor loop at 177.5 ns.

## Dump node still settling at the release

- Seen: at ff (loop bench, first-cut bias and pump, band 6, code 11) agreement_pct read 47.86%. For the first five cycles after the step the transistor error did not fall at all (20.73, 20.97, 21.12, 21.07, 20.82 ps from its final value) while the model's fell from 20.71 to 13.84 ps. The difference reached 9.8 ps at the eighth cycle.
- Cause: the release waits for a steady feedback period, but the pump's dump node is left to its buffer from the supply ramp and is still tens of mV below vctrl at the release (at tt it was 7 mV below at 40 ns and within 1 mV only at 70 ns). Every pulse then shares charge between dump, the steering nodes and vctrl, against the correction.
- Fix: the loop deck starts dump at the preset control voltage with the filter nodes, as it stands after calibration in the product. Both runs of the alignment scheme carry the same initial condition.

## On the repaired cells

| Corner | Band, code | Model step (ps) | Settled, transistors (ns) | Settled, model (ns) | agreement_pct |
|---|---|---|---|---|---|
| tt | 2, 21 | 29.156 | 242.5 | 237.5 | 5.81 |
| ss | 1, 31 | 31.048 | 347.5 | 315.0 | 8.42 |
| ff | 6, 18 | 28.081 | 195.0 | 172.5 | 4.96 |

Loop bench, schematic transistor loop against the behavioural model, with the dump node started at vctrl. The behavioural step run took 15 s of one thread at tt.

## Step beyond half a ring cycle

- Seen: a transistor run at tt, N = 16 from a 60 ps step (DR-25) locked with a static error of 3.08 ps, the same as from 30 ps, and the model comparison then stopped with "step ... does not fit in the low half of the first oscillator cycle".
- Cause: the model applied its step as the oscillator's start phase. Its first feedback edge had to come from the first rising crossing of the ring, within half an oscillator cycle of the start (78 ps at 6.4 GHz, less the 40 ps of the first reference edge), so only steps of up to about 38 ps fitted.
- Fix: the model now starts as the transistor loop does. The detector is held while the oscillator runs at its start frequency, so the feedback edges are known, and it is released half a reference period after the second one. The reference is placed so that its next edge leads the third feedback edge by the step (model::step_deck). The step then lies on the reference and may be of any size up to about half a period. The same placement takes a closing run's start frequency, release and first compared edge from the transistor run.
- Phase errors of the model are now paired from the release as the detector pairs its edges (model::pair_rises), so a slip is counted in the model too. At 30 ps the new start gives the old trajectory: model/run_loop.tcl with its default loop at N = 16, before and after the change, gave the same undershoot (−4.564 ps), static error (−0.247 ps) and settling (245 ns).

## Agreement at 30 and 60 ps and on a pull-in

Loop bench at tt, N = 16 (band 4, code 7), schematic transistor loop against the behavioural model, `make loop` and `make loop STEP=60` on commit b7cad3f, run side by side.

| Step | Start error, transistors (ps) | Static error (ps) | Model step (ps) | Settled, transistors (ns) | Settled, model (ns) | agreement_pct |
|---|---|---|---|---|---|---|
| 30 ps | 30.139 | 3.647 | 26.491 | 182.5 | 232.5 | 3.86 |
| 60 ps | 60.138 | 3.657 | 56.482 | 222.5 | 267.5 | 2.07 |

The static error moves by 0.01 ps between the two steps, and the agreement stays within 4%. At 60 ps the largest difference is a smaller share of the larger step.

The pull-in is the worst tt closing case of doc/notes/loop-closing-step.md, `make loop CORNER=tt N=14 FSTEP=4.86 AT="vdd=0.665 temp=-40" BAND=4` on commit b7cad3f. The model starts at the same 4.86% from N·fref on the band's fine sweep, with its release and first compared edge placed from the transistor run's, so both start with the feedback edge 1099.8 ps ahead. acquisition_agreement_pct is the largest difference of the two trajectories over every compared cycle of the transistor run, each referred to its own final value, as a share of the transistor run's peak phase error (loopdesign::acquisition_agreement_pct).

| Figure | Transistors | Model |
|---|---|---|
| First comparison (ps) | −1099.8 | −1099.8 |
| Peak phase error (ps) | −1167.3 | −1164.2 |
| Slips | 0 | 0 |
| Within 1 ps of the final error after (ns) | 376.2 | 381.2 |
| Final error (ps) | 3.50 | −0.27 |
| acquisition_agreement_pct | 0.63 | |

The closing runs at ss and ff are in doc/notes/loop-closing-step.md.
