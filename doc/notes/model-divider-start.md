# Behavioural divider counts its start level

In the behavioural loop, d_fdiv counts an input that is already high at the start as a rising edge, so fb rose at 2 ps and the first phase error was −98 ps instead of +30 ps. An .ic on the oscillator output did not help.

- Fix: the phase integrator starts in the low half of its cycle, with the first reference edge at 40 ps, so the starting error must stay within ±38 ps at 6.4 GHz. The driver refuses a run whose first error differs from the requested one by more than 0.1 ps.
