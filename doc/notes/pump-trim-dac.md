# Trim DAC gain through DIBL

The trim DAC units first matched the unit diode fin for fin. Their drains sit at the reference gate, 0.46 to 0.52 V, while the diode sits at 0.16 to 0.23 V, and DIBL put Icp 11 to 16% above Iu·(16 + trim).

- Cause: drain-induced barrier lowering in short FinFETs at unequal drain voltage.
- A cascode on each unit would have taken the pump over its device budget.
- Fix: 5-fin DAC units against a 6-fin diode. Icp/(Iu·(16 + trim)) is now 0.967 to 1.032 over trim and corners, with a slope of about 3% across the trim range. The trim constant of the loop absorbs the mean.
