# Filter zero and the settling test

The first filter put the zero at fc/5 with C1/C2 = 25. On the behavioural loop this undershoots and creeps back with the zero's time constant. The 20-cycle test of 0.5 ps passed on the flat floor of the undershoot, 70 ns after the step, while the error was still 3.8 ps from its final value, so lock would be declared early and the static error read 3.8 ps off.

- Run: `tclsh model/run_loop.tcl -kgain 1 -r1 3440 -c1 36e-12 -c2 1.44e-12 -icp 31e-6` (10.0 MHz, 64.9°, window from 70 ns, mean −3.8 ps, final −0.03 ps).
- Fix: zero at fc/3 and C1/C2 = 35. With the oscillator's measured gain of 10.7 GHz/V this is R1 = 2.2 kΩ, C1 = 30 pF and C2 = 0.85 pF at Icp = 30.5 µA.
- Behavioural loop at these values (`tclsh model/run_loop.tcl`): bandwidth 10.6 MHz, phase margin 63.7°, the test passes 195 ns after the step with the error 0.25 ps from its final value.
- Icp from 24.4 to 38.1 µA (±20% of loop gain, `-icp 24.4e-6` and `-icp 38.1e-6`) gives 8.7 to 13.1 MHz and 61.4 to 65.0°.
- The trim constant K = 2690 in code = round(K/ΔC) − 16 puts tt at code 15 (ΔC = 86, Icp about 30.5 µA with the DAC's gain of 0.97).
- Cost: 1.8 dB of peaking against 1.3 dB, and C1 + C2 of 30.85 pF, which the preset buffer slews more slowly than the 26 pF it was sized for.
