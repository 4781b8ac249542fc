# Model step run printed two times as one

The loop bench at ff stopped in its model comparison with "waveform time does not rise at 4.062621478998e-7". The transistor loop had locked, and the behavioural loop's step run had completed.

## Cause

- The step run stops half a reference period after an edge, on the reference's falling edge, so the solver takes its last steps at about 5e-20 s.
- The run wrote its record with 12 significant digits. At 0.4 us that resolves 1e-19 s, so two of the last points printed as the same time and the reader refused the record, as it should.
- It showed first with the held-drain oscillator, whose Kvco moved the run's stop to such a point.

## Fix

- The step run writes 15 digits, which resolves 1e-22 s at 0.4 us. The same deck with 15 digits, run by hand from the failed folder, gave a record whose times all rise.
- The reader still refuses a time that does not rise.
