# Filter and pump scaled for noise

The filter resistor R1 set 1.52 of the 2.13 ps of random jitter at ss (noise bench, commit 6eb5eb5). At a fixed bandwidth R1 falls as the pump current rises, and its noise voltage as the square root of R1. The pump's own noise current rises as the square root of its current, but its transimpedance falls with R1, so its share falls too. We scaled both at the same loop dynamics.

## Sizes

| Item | Before | Kept, k = 4 | Tried, pump at six times |
|---|---|---|---|
| Pump current, trim step | 1 unit of Iu | 4 units | 6 units |
| R1 | 1.9 kΩ | 475 Ω | 316.67 Ω |
| C1, C2 | 45, 1.3 pF | 180, 5.2 pF | 180, 5.2 pF |
| Pump devices downstream of the DAC | as drawn | fins ×4, resistors ÷4 | fins ×6, resistors ÷6 |
| Dump buffer capacitor | 1 pF | 4 pF | 6 pF |
| Preset switches and their inverter | as drawn | fins ×4 | fins ×4 |
| Detector output pairs | 8-fin inverters, 4-fin pass gates | ×4, flops resized | ×6, flops resized |
| Preset buffer | 96-fin driver, 150-fin pull-up, Cbat 0.5 pF | 288, 600 fins, Cbat 2 pF | as k = 4 |

- C1 + C2 is 185.2 pF against the 200 pF allowed, so the capacitors stop at four times.
- We tried the pump at six times with the same capacitors, which moves the zero up by 1.5. The loop equations on the inputs of the noise bench at ss put the cost at 1.4° of phase margin. The model bench on the schematic blocks gave more. Its phase margin fell from 66.1 to 62.0° at tt and from 61.4 to 55.05° at ff, and its bandwidth at ff rose from 11.3 to 12.4 MHz, so we kept four times.
- The up pair of the detector drives p-channel steering gates and the down pair n-channel ones of fewer fins, so its up flop is stronger than the down flop. At six times both pairs crossed within 0.8 ps of each other at every corner.
- The preset switches scale with the capacitors. Their leakage at 125 °C scales with them, about four times (ss 3.72 to 14.78 nA on the k = 4 tree).
- The preset buffer now drives 185 pF. Its driver and pull-up are three and four times wider and Cbat four times.

## Runs

`signoff sim signoff/eislock.toml BENCH --corner C`, schematic.

| Run | Tree | Figures |
|---|---|---|
| noise, ss | k = 4 on the converter of 6eb5eb5 | 1.645 ps at N = 16 (estimate), R1 0.761, pump 0.190 ps |
| loop, tt | k = 4 on the converter of 6eb5eb5 | locked, no slip, static phase error 5.58 ps, agreement 3.72%, power 5.56 mW |
| pump, tt, ss, ff | pump at six times, commit e832d41 | pulses 30.38 and 29.95, 39.89 and 39.34, 24.28 and 23.98 ps at tt, ss and ff, skew 0.36, 0.76 and 0.17 ps, mismatch 0.07, 0.255 and 0.041% |
| noise, ss | pump at six times with the quieter converter, commit e8eb8cc | 1.083 ps (estimate), R1 0.622, pump 0.164 ps |
| model, tt, ff, in the signoff run of commit 29eb6ee, stopped before its end | pump at six times | phase margin 61.98 to 62.12° at tt and 55.05 to 55.34° at ff, bandwidth 11.12 to 11.27 and 12.21 to 12.43 MHz |
| every bench | kept sizes, commit 681d265 | the signoff run in the README |

## Failures met

- Pump at six times. The model bench's phase margin at ff fell to 55.05°, above, so the pump stays at four times.
- Operating points. With the pump at six times, the pump bench at ff stopped in its mismatch run at seed 31, and with the kept sizes the drift bench at ss stopped in its pump current run at 0.735 V and −40 °C (signoff run of commit 681d265). Each time ngspice found no Newton solution for the bias cell with its preset buffer driving 185 pF and gave up with a time step too small on the divider tap. The pump current deck and the mismatch run's operating points now start by gmin stepping (noopiter), which finds them. The same option on every deck of the bias cell feeding the pump made the pump bench's DC sweep at ff fail instead (signoff run of commit df4ff61), so it stays on those two decks. The mismatch seed 31 then read its low and high levels at 0.277 and 0.446 V, and the drift case a pump current of 72.2 µA at code 5.
