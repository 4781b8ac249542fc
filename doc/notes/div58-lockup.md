# Divide-by-5-to-8 lock-up states

A programmable Johnson counter with feedback from !q3 (divide by 6) or !q4 (divide by 8) has stray cycles that also run, such as 010 and 101. In them the output toggles several times a period, and the divider has no reset pin, so it could start there.

- Fix: bit 1's feedback was chosen by checking all 16 states in all four modes, q1 = (!q2 & !nsel1) | (!q4 & (!q3 | (q1 & nsel0))). Each mode has one cycle of 5, 6, 7 or 8 states, and every other state joins it within five edges.
- Transistor runs of div58 alone from all 16 states, for each M at tt, ss and ff, reached the right period within eight input cycles.
