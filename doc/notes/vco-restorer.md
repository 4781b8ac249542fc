# Oscillator level restorer duty cycle

The restorer first gave a duty cycle of 0.57 to 0.63 at vco.

- Cause: the self-biased first inverter holds its input at its own trip point, so the duty cycle follows how far that point lies from vdd/2. At 4 fins to 4 fins it sat at 0.337 V, and the second inverter had another ratio. The 1 MΩ and 6 fF bias network also took about 6 ns to recover from the start-up kick, longer than a sweep run.
- Fix: both inverters at 5 PMOS fins to 4 NMOS fins, which puts the trip point near vdd/2 at every corner, and 100 kΩ with 5 fF. The duty cycle is now 0.49 to 0.52.
