# Detector outputs

- Misaligned pairs: the first cut took upb from the dynamic state node through a pass gate and up from an inverter on the same node. The pairs crossed 3.6 to 7.3 ps apart, and 2 fF of pump gate loaded a dynamic node. We now restore the state with an inverter and drive a pass gate for the true output and an inverter for the complement from it. The pairs cross within 1.0 to 1.5 ps at tt and 2.3 ps at ss.
- Gain bump near zero error: with 3 to 4 fin output devices the outputs did not reach full swing within the 27 ps reset pulse at ff, so the later output fell early and the slope of up minus down was 1.23 near zero against 1.06 at 50 ps. We raised the state inverter to 8 fins, the pass gate to 4 and the complement inverter to 8. The slope is now 1.03 to 1.06 near zero and 1.01 at large error.
