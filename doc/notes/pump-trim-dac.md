# Trim DAC

- DIBL gain: the trim DAC units first matched the unit diode fin for fin. Their drains sit at the reference gate, 0.46 to 0.52 V, while the diode sits at 0.16 to 0.23 V, and DIBL put Icp 11 to 16% above Iu·(16 + trim). 5-fin units against a 6-fin diode took it back to 0.967 to 1.032.
- Mismatch: undegenerated, the 6-fin diode and the DAC units gave about 24% (1σ) of Icp error that the trim cannot see, and the step from code 15 to 16 could fall.
- Fix: the diode and every DAC unit carry about 0.15 V on a source resistor that scales with rscale, so the mirrors copy Iu by resistor ratio and threshold mismatch counts about a quarter. The diode is 24 fins so that iu, now about 0.31 V at tt, stays inside the bias output's compliance. The units match the diode's density, and each resistor is 2.7% above its share of the unit resistor to take out the remaining DIBL gain.

| Icp / (Iu·(16 + code)) | code 0 | code 16 | code 31 |
|---|---|---|---|
| tt | 0.998 | 0.995 | 0.993 |
| ss | 1.042 | 1.022 | 1.016 |
| ff | 0.990 | 0.987 | 0.986 |

Iu is 0.999, 0.791 and 1.310 µA at tt, ss and ff (design deck of the present bias cell and the pump). The smallest step from code 15 to 16 over the 32 seeds of the pump bench is dac_step_smallest_pct, 2.13, 2.10 and 2.13% of Icp at tt, ss and ff against 3.1% nominal, so the step stays monotonic.

Figures are schematic, from the pump bench currents and a design deck for Iu.
