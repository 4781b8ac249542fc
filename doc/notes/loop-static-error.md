# Static phase error

The transistor loop settles with feedback 7.92 ps behind the reference at tt (loop bench, 5.46 ps at ss and 8.77 ps at ff), more than the 6 ps systematic budget of the error stack.

- The pump alone, switched by ideal complementary 40 ps pulses, leaves 0.013 fC of net charge when up and down pulse together, 0.42 ps of pump time (pump bench, charge_offset_ps).
- Driven by the real detector from two clocks of equal phase, the pump leaves −0.192 fC a cycle, −6.19 ps of pump time at code 16 (pump bench, detector_offset_ps). At ss and ff it is −5.99 and −5.65 ps. In a design run with the detector held, the net charge was −0.05 aC a cycle, so the charge comes from switching.
- So most of the loop's static error is charge that the steering switches inject into the output with the detector's real edges. Likely parts are the unequal channel charge of the 56-fin PMOS and 40-fin NMOS output switches, the moment at each edge when both switches of a pair are off, and the dump buffer's offset.
- Not yet fixed. Candidate fixes are half-size dummy switches on the output, detector pairs that overlap at each edge, and a steering node held closer to vctrl.

## With pump and detector mismatch

The loop bench adds the 3σ offset of 32 fixed seeds of pump and detector mismatch (mismatch::run with the parts currents and detector) to the magnitude of the nominal error, and prints static_phase_error_ps.

| Run | Corner | Nominal (ps) | 3σ offset (ps) | static_phase_error_ps |
|---|---|---|---|---|
| loop bench, cells before the pump and bias repairs, code 14 | tt | 8.108 | 11.166 | 19.275 |

- This misses the specification's 15 ps. The nominal part is the switching charge above, and the 3σ part is the mismatch of the steering and source pairs (DR-14). Both are the pump's repairs.
