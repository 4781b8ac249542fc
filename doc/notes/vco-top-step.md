# Oscillator top band step

With a 100 fF unit capacitor the step from band 1 to band 0 reached 13.7%, largest at 0.25 V, against the 14% budget.

- Cause: the LSB switch resistance makes the unit capacitor count for less at high frequency, so the step grows as the frequency falls.
- Fix: a 98 fF unit and 405 fF of fixed capacitance on each ring node. The top step is 12.8% at tt and band 15 still reaches 2.26 GHz.
