# Model band sweep at slow devices and -40 C

The model bench reads its 48 band points from oscillator runs cut to 2.5 ns with a 2 ps step limit. The first nanosecond is left for start-up, so a band under about 1.3 GHz shows fewer than three rising edges.

- Failing case: the model bench at slow devices, 0.665 V, -40 C (`make crossings`, case slow_cold, before the ring's bands were widened) stopped with "frequency needs at least three edges". Band 15 at the low preset level ran at 1.21 GHz there.
- Fix: model::sweep runs the same points again at the oscillator bench's full length when the short run finds too few edges. Any other error still stops the bench. The sign-off corners never take the long path, so their bench time is unchanged.
- Later the short runs became 3.5 ns with edges read from 2 ns, because the amplifier-fed converter settles within 2.5 ns (Oscillator drift after calibration, in these notes). The threshold stays near 1.3 GHz.
