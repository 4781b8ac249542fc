# Settling judgement

The loop bench judges settling on the phase error at each reference edge after the step. It is settled at the first pair of consecutive 20-cycle windows that each lie within 0.5 ps peak to peak and whose means agree within 0.2 ps. The static phase error, the frequency error, the control level, the ripple and the power are read from the later window. The settling time runs from the step to the start of the earlier window.

## A single window passed on a slow tail

- Seen in the review of the first locked loop: a transistor run at tt from another phase step passed the single 20-cycle test of 0.5 ps at 115 ns, reading 6.90 ps, while the error was still creeping back towards 7.9 ps.
- Cause: with the zero near fc/4 the step response undershoots and returns with the zero's time constant. On the flat floor of the undershoot the error moves less than 0.5 ps in 20 cycles, so one window cannot tell the floor from the final value.
- Fix: two windows that must agree. A tail that creeps by 0.02 ps a cycle moves the mean of the next window by 0.4 ps and fails the 0.2 ps agreement.

## Unit tests

| Case | One window | Two windows |
|---|---|---|
| Exponential decay from 30 to 2 ps, 6-cycle time constant, 80 cycles | settled | settled, mean 2 ps |
| Undershoot to a floor 4.5 ps low that creeps back by 0.08 ps in 10 ns, 100 cycles | settled at cycle 15 | not settled |
| Two flat windows 0.3 ps apart, in either order | settled | not settled |
| 3.0 ps for 20 cycles, then 3.15 ps | settled | settled, reading 3.15 ps from the later window |

At tt (loop bench, cells before the pump and bias repairs) the single window and the pair both begin at cycle 81, 202.5 ns after the step. The earlier window reads 7.976 ps and the later one 8.108 ps, so the error was still creeping by about 0.13 ps in 20 cycles.

The comparison with the model needs the first 100 cycles after the step, so the bench judges settling only from the 102nd cycle on, and then every 10 cycles.
