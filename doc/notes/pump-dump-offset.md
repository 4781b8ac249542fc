# Dump buffer offset

The dump node is held at vctrl by a five-transistor follower. Any offset between them moves charge between the steering nodes and the output at every edge, which shows up as net charge when up and down pulse together.

- Seen: with an 8-fin PMOS mirror in the follower the offset reached 11 mV and the net charge 23 to 45 aC.
- Fix: a 2-fin mirror. The offset is 8 mV or less and the pump bench reads 0.013 fC of net charge at tt, 0.42 ps of pump time.
- Still open: a higher-gain buffer would remove the rest but needs more devices than the pump's budget.
- Also open: the steering pairs are both off for a moment at each edge, because the detector's complementary outputs cross at mid-rail. The common nodes then jump by up to 0.15 V and recover in about 100 ps. Overlapping drives from the detector would remove this.
