# Oscillator input device out of saturation

In the first cut the mirror gate sat near 0.30 V, so the V2I input device entered triode near vctrl = 0.45 V at ss and the local Kvco at 0.43 V fell 15% below the chord.

- Fix: mirror devices doubled to 800 and 6400 fins, which lowers the PMOS gate-source voltage, and the input device raised to 5000 fins. The worst local Kvco is now 6.2% below the chord (ss, band 0, 0.43 V).
