# Unit current generator

Iu is 0.28·vdd across Rbias, held by a small loop.

- First cut: a PMOS-input amplifier drove the unit PMOS gate directly. Its output cannot rise above its own tail node, so Iu came out at 1.5 µA instead of 1 µA at tt.
- Second cut: source degeneration fixed the range, but the amplifier's systematic offset still left Iu 3% low at ff.
- Fix: an NMOS driver stage whose gate matches the mirror diode's current density. Iu is now within 0.6% of 0.28·vdd/Rbias at tt, ss and ff.
