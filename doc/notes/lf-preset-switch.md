# Preset switch

The preset switch ties both capacitor nodes of the filter to vpreset. C1 is reached through two transmission gates in series, whose middle node is held at in while the switch is open. C2 is reached through two NMOS devices in series with their own held middle node. The outer p-channel device of the C1 path carries the whole vpreset to vctrl difference when the switch is open.

| Device | Fins |
|---|---|
| outer n, outer p | 240, 280 |
| inner n, inner p | 320, 640 |
| C2 path, each device | 48 |
| preset inverter, p and n | 16, 8 |

Ron·(C1 + C2) is the integral of the remaining charge after a 10 mV step on vpreset from a stiff source, a design deck of eislock_lf alone on the schematic. Leakage is the DC current the open switch draws from vctrl, with vctrl from 0.25 to 0.45 V and vpreset at each preset level, alone and with an idle pump (code 16, both sides to the dump) on the same node.

| Corner | Ron·(C1 + C2) low, middle, high | Worst leakage, switch | With the pump |
|---|---|---|---|
| tt | 2.20, 2.26, 2.47 ns | 1.26 nA | 1.31 nA |
| ss | 3.61, 3.87, 4.27 ns | 3.73 nA | 3.70 nA |
| ff | 1.28, 1.22, 1.32 ns | 1.72 nA | 1.79 nA |
| ff, 0.665 V, 125 °C | 1.55, 1.59, 1.70 ns | 6.32 nA | 6.31 nA |
| ff, 0.735 V, 125 °C | 1.33, 1.33, 1.40 ns | 2.77 nA | 2.81 nA |

The worst leakage is always at vctrl = 0.45 V with vpreset at the low level, drawn out of the filter.

## Failures met

- The 240-fin gates sized for 30.85 pF gave 4.5, 5.3 and 6.3 ns at the three levels at ss with C1 + C2 of 55.6 pF. The upper levels were slowest, because the n-channel devices have little gate drive there.
- Widening the outer p-channel device to 400 and 480 fins brought the time constant to 4.4 and 3.8 ns, but raised the leakage at ss to 4.6 and 5.2 nA. The outer gate leaks across its full drain-source voltage, the inner gate hardly at all.
- Fix: a wide inner gate (320 and 640 fins) and a modest outer one (240 and 280 fins). This gives 4.27 ns and 3.73 nA at ss.
- Open miss: at the fast, hot, low-supply crossing (ff models, 0.665 V, 125 °C) the leakage is 6.3 nA, over the 5 nA budget. Ron·C there is only 1.7 ns, so a smaller outer gate would trade it back, but at ss that gives back the time constant. The crossing is not a sign-off corner. The figure stays listed here until the pump and switch leakage are budgeted together at that crossing.
