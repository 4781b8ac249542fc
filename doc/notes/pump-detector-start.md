# Pump bench start with the detector

The pump bench's run with the detector driving the pump failed at ff in CI. The operating point did not converge (gmin and source stepping failed, then "timestep too small" at a bias tap), because with both clocks low the detector's ratioed arm nodes have no defined state.

- Fix: the detector starts in hold and is released at 0.5 ns. The run then converges at tt, ss and ff and reads −6.19, −5.99 and −5.65 ps (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`).
- The first version of this run left the 0.3 fF stand-in loads of the source-driven cases on the detector's outputs, which moved the figure by 0.9 ps at tt (−5.26 ps). The detector now drives the pump alone, as in the loop.
- Length: the run now lasts 12.75 ns and averages the last four cycles, to keep the bench within about 3 minutes a corner. On the first cells the cycle-by-cycle net charge at 3.5 to 11 ns was within 0.1 ps of the cycles near 30 ns (design deck, tt).
