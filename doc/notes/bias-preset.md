# Preset level and slew

Three faults of the preset path, each found on the bias block's own transient and DC benches.

- Select-switch leakage: at 125 °C the off select switches leak about 1.5 nA a fin, which through a 200 kΩ feedback network raised the 0.25 V level by 6 mV. We scaled the network to 20 kΩ and 25 kΩ with 16-fin switches and took their on resistance out of the top resistor. The error at ss is now 2.8 mV.
- Slew: a 1 pF Miller capacitor fed by 5 µA held the buffer's slew down, and the 0.25 to 0.45 V step took 93 ns at tt and 167 ns at ss. We cut the capacitor to 0.1 pF, raised the first stage to 20 µA and the pull-up to 300 µA. The step took 22 to 37 ns into the first filter (26 pF). The filter is now 30.85 pF, so the step at ss is expected near 44 ns against the 16-cycle budget of 40 ns. This has not been rerun.
- Start-up: 0.2 pF on the divider taps made Iu settle in 160 to 230 ns. We halved the divider resistors and cut the tap capacitors to 0.05 pF. The pump current is within 1% 38 to 117 ns after en rises.
