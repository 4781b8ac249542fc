# Pump bench start with the detector

The pump bench's run with the detector driving the pump failed at ff in CI. The operating point did not converge (gmin and source stepping failed, then "timestep too small" at a bias tap), because with both clocks low the detector's ratioed arm nodes have no defined state.

- Fix: the detector starts in hold and is released at 0.5 ns. The run then converges at tt, ss and ff and reads −5.26, −4.74 and −4.82 ps (`signoff sim signoff/eislock.toml pump --corner tt`, `ss`, `ff`).
