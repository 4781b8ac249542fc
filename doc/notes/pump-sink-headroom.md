# Sinking reference headroom with fast devices at 125 °C

With fast devices at 125 °C the pump's sinking output ran above its sourcing output at code 0. The pump bench read 3.37% at 0.735 V and 2.68% at 0.665 V (mismatch_code0_pct), against the 3% of the mismatch row. The error did not change with the output voltage, so it was not the output cascodes.

- Leakage is not the cause. In an operating point at ff, 0.735 V, 125 °C, code 0 (design deck of bias and pump), the off steering and dump switches carry 2 to 3 pA. The off trim switches carry 0.48 µA into the sourcing reference, which raises up and down alike.
- Cause: the sinking reference's gate is its own cascode drain, so its gate-source voltage must clear the booster level by the cascode's headroom. The booster level is 0.14 vdd at every corner, while the source's gate-source voltage falls with fast devices and heat. With two 768-fin devices it was 104 mV, against 122 mV at the output source's drain. The reference cascode sat at 3 mV, its booster's load left saturation, and the reference drain fell to 101 mV. The output source, 21 mV higher on its drain, then copied 3.3% above half the reference.
- The same shortfall, smaller, set the 0.83% at ss and code 0, where the sinking gate-source voltage was 114 mV against 110 mV.
- The sourcing reference cascode is also short there (12 mV), but the copy leg and the sourcing output both run about 1% above it, so up still matches down.
- Fix: each sinking source is a stack of four devices of half the fins, 4 × 768 in the reference and 4 × 384 in the output. The gate area and so the threshold sigma stay the same, and the gate-source voltage rises by 50 mV to 154 mV at that point, which leaves the reference cascode 32 mV. The dump buffer's tail follows the new stack density at 288 fins and keeps about three times the sinking current (76 µA against 79 µA at that point). The pump grows by four devices.
- A stack of three (3 × 1024 and 3 × 512) gave 0.50% at code 0 and left the cascode 13 mV (design deck, ff, 0.735 V, 125 °C), so we took four.

## Figures

Pump bench, schematic. Before: `signoff sim signoff/eislock.toml pump --corner tt`, `ss` and `ff` on the cells before the change, and the crossing runs at ff with `--at temp=125` and with `--at vdd=0.665 --at temp=125`. After: the same runs on the new cells (build/sim-pumphot-tt, -ss, -ff, -ffhot, -ffhotlow).

| Corner | mismatch code 0, 16, 31 (%), before | after |
|---|---|---|
| tt | 0.084, 0.082, 0.090 | 0.056, 0.059, 0.068 |
| ss | 0.825, 0.413, 0.410 | 0.186, 0.199, 0.254 |
| ff | 0.050, 0.049, 0.050 | 0.038, 0.641, 0.039 |
| ff, 0.735 V, 125 °C | 3.366, 0.903, 0.594 | 0.242, 0.193, 0.199 |
| ff, 0.665 V, 125 °C | 2.676, 0.807, 0.660 | 0.295, 0.278, 0.325 |

| Corner | charge_offset_ps | detector_offset_ps | offset_3sigma_ps | current_mismatch_3sigma_pct | pulse_up_ps, pulse_down_ps |
|---|---|---|---|---|---|
| tt, before | 0.710 | 0.378 | 4.165 | 14.67 | 25.28, 25.27 |
| tt, after | 0.296 | −0.202 | 4.660 | 13.60 | 25.28, 25.27 |
| ss, before | 0.732 | 0.732 | 4.868 | 11.93 | 33.66, 33.80 |
| ss, after | 0.561 | 0.258 | 5.799 | 12.31 | 33.66, 33.80 |
| ff, before | 0.588 | −0.184 | 3.853 | 18.14 | 19.87, 19.75 |
| ff, after | 0.115 | −0.728 | 4.203 | 15.92 | 19.87, 19.75 |
| ff, 0.735 V, 125 °C, before | −0.152 | −0.615 | 3.394 | 11.83 | 23.34, 23.36 |
| ff, 0.735 V, 125 °C, after | 0.276 | −0.785 | 3.879 | 11.32 | 23.34, 23.36 |
| ff, 0.665 V, 125 °C, before | −0.156 | −0.226 | 3.822 | 12.12 | 25.54, 25.60 |
| ff, 0.665 V, 125 °C, after | 0.122 | −0.468 | 4.507 | 12.16 | 25.54, 25.61 |

- The ff code-16 figure of 0.641% is one point, out 0.25 V in the up sweep, the first point of that sweep. Its operating point needed source stepping and stopped within ngspice's default tolerance with the up current 0.26 µA low, while the node voltages agree within 0.25 mV. With reltol = 1e-4, or reached from 0.27 V, the same point reads 41.379 µA and the sweep 0.037%. The bench keeps the default tolerance.
- offset_3sigma_ps comes from 32 seeds, drawn device by device in netlist order, so the four new devices redraw the later devices of the pump, and the same seeds serve every corner. In a design run of 128 seeds of the bench's mismatch run at tt, offset_3sigma_ps is 4.46 before and 4.19 after, and current_mismatch_3sigma_pct 13.27 and 12.94. The four blocks of 32 seeds after the change read 4.66, 4.64, 3.76 and 3.53 ps.
- The same 128 seeds at ss give 5.32 ps before and 5.17 ps after, and 11.28 and 11.45% of current mismatch. The blocks after the change read 5.80, 5.78, 4.70 and 4.20 ps. The rise of the bench's 32-seed figure at every corner is therefore the draw of its first 32 seeds and not the change.
- Supply current of bias and pump, code 0, up to the output at 0.35 V (design deck): 247.0 and 247.2 µA at tt, 223.7 and 223.3 µA at ss, 311.0 and 311.8 µA at ff, 395.5 and 393.6 µA at ff, 0.735 V, 125 °C, before and after.
