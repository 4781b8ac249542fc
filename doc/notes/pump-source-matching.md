# Matching of the pump sources

Up minus down current depends on two mirror pairs, the sourcing output against the sourcing copy and the sinking reference against the sinking output. The design review (DR-14) estimated 18 to 27% of 3σ current mismatch for the first 96-fin single sources.

- The sources sit in weak inversion, where gm/I is at its largest, so the current mismatch is σVt·gm/I and only gate area helps. The old comment "weak inversion for matching" had it backwards for a current source.
- Four times the fins (384) barely helped: the current mismatch was still 21.9% at 3σ (tt, design run of 32 seeds), because the lower density pushed gm/I from about 20 to 34 /V.
- Sixteen times the fins (1536 single devices) gave 12.1% at tt but failed at ss. At 125 °C the sources' gate-source voltage fell to 63 mV (PMOS) and 96 mV (NMOS), under the booster level of about 105 mV. Each reference leg has its gate on its own cascode drain, so the reference cascodes left saturation, the reference drains sat 10 to 50 mV off the outputs, the ss mismatch reached 4.3% at the middle level and Icp rose 12% against Iu·(16 + code).
- Fix: each matched source is a stack of two devices. The stack doubles the gate area at the gate-source voltage of one device of half the fins. The sinking side is two 768-fin devices, the sourcing side two 256-fin devices, at a higher density so that its reference cascode saturates at ss and code 0. Boosters and their loads went from 8 to 32 fins, keeping the replica's density.

| Run | current_mismatch_3sigma_pct | offset_3sigma_ps |
|---|---|---|
| 96 fins, single, 27 to 44 ps pulse | 18 to 27 (review estimate) | 7 to 8 (review estimate) |
| 384 fins, single, tt, 25 ps pulse | 21.5 | 6.8 |
| final stacks, tt | 14.7 | 4.17 |
| final stacks, ss | 11.9 | 4.87 |
| final stacks, ff | 18.1 | 3.85 |

Figures are schematic. The design runs used the mismatch run of the pump bench on design netlists at tt and ss. The final figures come from the pump bench itself.
