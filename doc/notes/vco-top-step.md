# Oscillator top band step

With a 100 fF unit capacitor the step from band 1 to band 0 reached 13.7%, largest at 0.25 V, against the 14% budget.

- Cause: the LSB switch resistance makes the unit capacitor count for less at high frequency, so the step grows as the frequency falls.
- Fix: a 98 fF unit and 405 fF of fixed capacitance on each ring node. The top step is 12.8% at tt and band 15 still reaches 2.26 GHz.

These values were later replaced. A 320 fF fixed capacitance and a 150 fF unit now widen the range over temperature (Oscillator range over temperature, in these notes), and the bank is sized for at least 30% overlap at every corner and crossing rather than for a 14% top step.
