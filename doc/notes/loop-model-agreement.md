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
