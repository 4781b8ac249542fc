# ngspice sources altered in a paused run

To save the second run of the held loop, we let the loop bench's last alignment run go on as the settling run. At the pause where the steady cycles were found, `alter @vref[pulse]` and `alter @vhold[pwl]` moved the reference's first edge and the release ahead of the pause, and the run resumed.

- The run went on with the new waveforms, but not with their breakpoints. A small deck of two sources at a 5 ps step limit put no time point on the corners of the altered ramps (18.70 and 18.72 ns, 20.05 and 20.07 ns), where a run with the same sources from its start has one on each.
- In the loop at tt, N = 16 and 3.125 ps, the continued run read a nominal static phase error of 3.590 ps, a settling time of 312.5 ns and an agreement of 7.73%, against 2.199 ps, 247.5 ns and 5.35% from a settling run from the supply ramp, released at the same 62.37 ns from a preset 0.01 mV apart (loop bench, schematic, both at 3.125 ps).

## Fix

The settling run again starts from the supply ramp with its sources set in the deck, as before. We alter no source with edges inside a transient.
