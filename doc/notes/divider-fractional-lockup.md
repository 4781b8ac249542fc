# Fractional divider counter lock-up states

The first feedback of the five-bit counter in eislock_divf took the plain Johnson taps, q1 = !q_k for P = 2k and q1 = !q_k & !q_(k-1) for P = 2k - 1, with the tap picked by the code. A check of all 32 states in each of the six codes found stray cycles beside the main one at P = 6 (a cycle of 2), P = 8 (a second cycle of 8) and P = 9 (a cycle of 3). The divider has no reset pin, so it could start in one of them and count the wrong modulus for ever.

- Fix: we searched feedback functions of up to two product terms per code, keeping those with one cycle of P states, one run of ones per cycle and a clean hand-over from the first state of any code's cycle to any other code. The kept function is q1 = !mp2 & !q2 & (!q3 | !mp0) | q1 & (mp1 & !q4 | mp2 & !q3) | mp2 & !q4 & (!q5 | !mp0), 13 nmos in three-stacks.
- Every state joins the main cycle within six counter edges in every code, and a code change always gives the new code's count in the first cycle after it. The two codes that are not used, 6 and 7, give single cycles of 8 and 9 states.
- The state check was a scratch script, not kept. The div bench counts every modulus on transistors from power-up with its own random start (Fractional feedback divider, Figures).
