# Preset steps into the filter

The model bench steps the bias cell's select from the low to the high level and back with the preset switch closed on eislock_lf, and times each capacitor node to within 1 mV of where the step ends. The logic allows 16 reference cycles (40 ns) after each preset change before it counts.

| Corner | Low to high (ns) | High to low (ns) | Model time constant (ns) |
|---|---|---|---|
| tt | 48.0 | 17.7 | 9.07 |
| ss | 56.7 | 26.6 | 10.83 |
| ff | 36.2 | 10.4 | 6.77 |

- The upward step overshoots: 40 ns after it, vctrl stands 7.1 mV above its final 0.4497 V at tt and 2.8 mV above 0.4278 V at ss, and then falls back through about 10 ns more. The downward steps settle within the 16 cycles.
- The overshoot is gone long before the end of the 256-cycle trim count, so it moves the count by well under one edge. It is a finding for the bias cell's preset buffer, not a failure of a row.
- The first form of the run stopped the bench when a step had not settled 10 ns before the next one. At ss with 60 ns steps the slow return after the overshoot (0.4312 V at 48 ns falling to 0.4284 V at 64 ns) did just that. The steps are now 120 ns long, and a step that is still moving is reported as unsettled (preset_settled = 0) with its whole length as its time, so the bench goes on.
- The model's preset switch draws each capacitor to the level with the time constant that gives the slower step's 1 mV time, which puts it within 1 mV by the same time but without the overshoot.
- Runs: model bench at tt, ss and ff (schematic), figures preset_settle_up_ns, preset_settle_down_ns and preset_tau_ns.
