# Unit current generator

Iu is 0.38·vdd across Rbias (266 kΩ), the same value as 0.28·vdd across 196 kΩ, held by a two-stage amplifier. The first stage is a 128-fin NMOS pair on a 64-fin PMOS mirror with 25 mV of degeneration. A 64-fin PMOS driver of the same density sets the gate of two matched stacks of three 128-fin PMOS devices with 0.1 V of source degeneration. One stack feeds Rbias through Rset_top, which puts its drain at 0.5·vdd, and the other feeds iu_out.

All figures are from design decks of the block alone, on the schematic, with iu_out held by a source.

| Corner | Iu at 0.30 V | Target | Iu at 0.15 V / 0.40 V | Within 1% after en |
|---|---|---|---|---|
| tt | 1.0001 µA | 1.0000 µA | 1.0098 / 0.9927 µA | 51 ns |
| ss | 0.7880 µA | 0.7917 µA | 0.7958 / 0.7811 µA | 45 ns |
| ff | 1.3147 µA | 1.3126 µA | 1.3269 / 1.3053 µA | 49 ns |
| ss, 0.665 V, −40 °C | 0.7916 µA | 0.7917 µA | 0.7987 / 0.7862 µA | 54 ns |
| ff, 0.665 V, 125 °C | 1.1796 µA | 1.1875 µA | 1.1938 / 1.1674 µA | 18 ns |

Mismatch, 32 seeds of delvtrand with a sigma of 0.020/√nfin V on every device of the block: 1σ of Iu is 1.41% at tt, 1.38% at ss and 1.38% at ff.

## Failures met

- First cut: a PMOS-input amplifier drove the unit PMOS gate directly. Its output cannot rise above its own tail node, so Iu came out at 1.5 µA instead of 1 µA at tt. Source degeneration fixed the range. An NMOS driver stage whose gate matched the mirror diode's density then took out a 3% systematic offset at ff.
- Mismatch: the 2-fin pair and mirror and the 4-fin copies gave about 11% (1σ) of Iu error. We moved to 128-fin pairs and 0.1 V of degeneration on the copies.
- Compliance: a single degenerated 128-fin copy lost 3.8% at tt and 5.3% at ss between iu_out = 0.15 and 0.40 V, through DIBL. A stack of two gave 2.6% at tt in the block. Stacks of three give 1.7%, 1.9% and 1.6% at tt, ss and ff, and Rset_top centres the set leg in that range.
- Single-stage amplifier at 125 °C: with the copies driven straight from the mirror, the PMOS mirror's weak-inversion VSG was about 40 mV at ss, and its output sat 13 to 30 mV above the diode. The mirror went into triode and left a 4 to 7 mV offset, Iu 1.2 to 1.9% off at ss. Fix: the PMOS driver stage, at the mirror's density, so the first stage output sits within 5 mV of its diode at tt and ff and 13 mV at ss.
- Common mode at 0.5·vdd: the NMOS pair's tail sat so high at ss that the first stage output had a window of about 50 mV. We moved the input to the 0.38·vdd tap, which the preset buffer uses as well.
- Miller zero: the compensation capacitor across the PMOS driver made a right-half-plane zero near 6 MHz, and the loop crossed unity near 600 MHz with no phase left. A capacitor to vdd instead was stable but slewed the first stage for 170 ns at ss before Iu settled. Fix: 0.3 pF in series with 60 kΩ, about 1/gm of the driver. The loop then settles within 1% in 45 to 54 ns.
