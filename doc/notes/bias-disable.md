# Bias disable path

With the preset select switches returned to the switched common node, en = 0 still drew 13 to 33 µA, because the feedback network and the output driver gave that node a path to vss.

- Fix: the select switches return to vss. With en = 0 only leakage flows, 0.06 µA in the bias and 0.40 µA in the pump at tt, 1.8 and 5.2 µA at ss.
- With the 128-fin pairs and copies of the current design the bias alone leaks 0.07 µA at tt and 2.4 µA at ss with en = 0 (design deck of the block on the schematic).
