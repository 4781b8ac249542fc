# Pump copy leg on a shared cascode gate

The first pump fed the sinking reference from a copy leg that shared the sourcing reference's cascode gate. At ss and 125 °C that gate sits only 145 mV below vdd, so the reference diode's cascode went into triode. Its booster then pulled the shared gate low and the copy leg ran 4 to 6% high.

- Seen: up/down mismatch of 4.3 to 6.1% at ss in a DC sweep of the pump on its own.
- Cause: one cascode gate serving two legs whose drains sit at different voltages.
- Fix: the copy leg has its own booster and load. The pump bench then read 0.10% at tt, and the pump's own DC sweep 0.72% or less at ss. With the stacked sources it reads 0.09% at tt, 0.83% at ss and 0.05% at ff (pump bench mismatch_pct).
