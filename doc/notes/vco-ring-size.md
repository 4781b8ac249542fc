# Ring at twice the size

The third attempt on the row jitter_target (A quieter loop, in these notes) doubled the ring's devices, node and bank capacitors, band switches, restorer coupling and feed converter, for the same tuning curves at twice the current. The noise bench at ss on commit e832d41, with the first two attempts, gave 0.894 ps (estimate), ring 0.245 and feed 0.562 ps, at a held PLL power of 10.37 mW. The osc bench at tt, ss and ff and the drift bench at ss held their rows with the ring alone at twice the size, the osc bench at tt before the restorer coupling went from 5 to 10 fF (commit 8c1e649).

## Failure

The noise bench takes the ring's impulse sensitivity from charge kicks and checks that two kicks at twice the charge move the phase twice as far as a single kick, within 5% of the largest response. With the ring at twice the size the check failed.

| Ring | Restorer coupling | tt, N = 10, 6 kicks | ss, N = 10, 6 kicks |
|---|---|---|---|
| one size (6eb5eb5) | 5 fF | 1.4% | passed in the bench |
| one size, attempt 1 | 5 fF | 1.2% | passed in the bench |
| twice | 5 fF | 0.9% | 6.5% |
| twice | 10 fF | 7.5% | 4.4% |
| twice | 1 fF | 1.5% | 8.7% |

- Each figure is the ISF procedure of the noise bench run by hand on the corner's deck with the band and control of the bench run, schematic.
- At tt with 10 fF, twelve kicks gave 5.6%, a 400-step cycle 7.1%, twice the kick charge 5.4% and eight cycles between kicks 13.9%. A response that grows with the wait is a slow frequency change after a kick, which the ISF does not describe.
- With no coupling that holds at both corners we took the ring back to one size. The cause in the larger ring is not found.

## Fix

- Ring back to one size (commit e8eb8cc). The row jitter_target stays open.
- The check itself later proved to read high wherever its doubled kicks came late in the schedule (Linearity check at N = 16, in Ring oscillator phase-noise sources). The ring at twice the size has not been run with the corrected check.
