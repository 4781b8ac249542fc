# Fractional modulator order and step

The fractional mode needs a modulator that turns I + F into a count for every feedback cycle. We built a MASH 1-1 that works in half oscillator cycles, with a random least significant bit every cycle (Control logic, Modulator). We weighed it against a 1-1 in whole cycles, a 1-1-1, and steps on the ring's six phases.

## Options

Quantisation jitter is at ss and I + F = 10, where it is worst. Moduli are whole cycles for I + F from 9.95, the bottom of a 0.5% down-spread, to 16.0.

| Option | Moduli | Quantisation jitter | Periodic step error from | Source of the jitter figure |
|---|---|---|---|---|
| 1-1, whole cycles | 8 to 18 | 4.65 ps | none | plan, by hand |
| 1-1, half cycles (built) | counts of 9 to 17 with a half step, 18 to 34 half cycles | about 2.3 ps | vco duty cycle, skew of the edge-select clocks, flops A and B | plan, by hand |
| 1-1-1, whole cycles | 6 to 20 | no figure | none | |
| 1-1, the ring's six phases | | about 0.8 ps | phase mismatch of the ring | plan, by hand |

The plan's figures are hand calculations from the fitted loops (the plan's section Fractional mode with spread spectrum). DR-30 in the design review gives the whole-cycle figure at the other corners, 5.2 ps at tt and 5.7 ps at ff, and a factor of about 1.28 more at the top of the bandwidth spread, by hand too.

## Why a 1-1 in half cycles

- Whole-cycle steps alone use up the 4 ps row at ss. Half-cycle steps halve the step and the quantisation jitter with it.
- The half step costs an edge select in the divider, flops A and B with a select gate, and any error of the half step becomes a periodic step error. The div bench reads that error as mostly the ring's duty cycle near 4.0 GHz (Fractional feedback divider, Figures).
- The six phases would give about 0.8 ps but need a phase select on the ring's outputs, and the ring's phase mismatch then becomes the periodic step error. We left the oscillator as it is.
- A 1-1-1 in whole cycles needs counts of 6 to 20, beyond the 8 to 19 of eislock_divf. In half cycles it would need 16 to 36 half cycles, counts of 8 to 18, which the divider could take, so the count range alone does not rule it out.
- A 1-1-1 shapes its noise one order higher, so more of it lies above the loop's bandwidth. The filter's pole at 46 to 66 MHz leaves that noise rising to 200 MHz, the top of the jitter band. By hand, at 200 MHz its phase noise density is four times a 1-1's for the same step.
- By hand, a 1-1's feedback phase stays within one step either way of its mean and a 1-1-1's within two. The pump's up/down mismatch folds that swing into band (DR-29), so the 1-1 gives it less to fold.
- With the random LSB the reviewer's check left no line above about −53 dBc for the 1-1 and −56 dBc for the 1-1-1 at F of 1/4, 1/2, 1/8, 0.01 and 1/3 (DR-28, the reviewer's model, not a run of ours). Both are under the −40 dBc row, and the 1-1 meets the −50 dBc goal by 3 dB there. The review preferred third order, and we kept the 1-1 for the two points above.

## Moduli

| Setting | I + F | y (half cycles) | Counts N_k | eislock_divf counts |
|---|---|---|---|---|
| Without spread, as built | 10.0 to 16.0 | 19 to 34 | 9 to 17 | 8 to 19 |
| 0.5% down-spread, not built | 9.95 to 16.0 | 18 to 34 | 9 to 17 | 8 to 19 |

y runs from floor(2(I + F)) − 1 to floor(2(I + F)) + 2. The divider's counts of 8, 18 and 19 are margin.

## Runs so far

| Figure | Value | Run |
|---|---|---|
| Mean of y/2 less I + F over 2²⁰ cycles, eight settings from 10.0 to 16.0 | 0.0312 to 0.0938 LSB of F | logic bench at tt on the tree of commit 2806fea, RTL in Icarus |
| Moduli outside their four values | 0 | the same run |
| Miscounts of eislock_divf, N = 8 to 19 and half steps, near 4.0 GHz and at the ceiling | 0 at tt, ss and ff | div bench, schematic, with the eislock_divf of commit 2806fea |
| Worst half-step error near 4.0 GHz, at the ceiling (ps) | 1.784 and 0.184 at tt, 0.856 and 0.293 at ss, 3.364 and 0.435 at ff | the same runs |
| Setup slack of the modulator's fb paths at slow | 21.0 ps at 450 ps | flow bench on the tree of commit 3be3c06, routed layout |

## Still to measure

- The quantisation jitter in the noise bench at I + F = 10 and 16, ss, with the trim's 3σ high gain, so that the 2.3 ps becomes a run (DR-30). The half-step error enters there as a periodic step error.
- Spurs from the RTL's own modulus sequence at F of 1/4, 1/2, 1/8, 0.01 and 1/3 in a phase-domain bench (DR-28).
- The pump's slope match over the 1-1's phase swing (DR-29).
- The spread generator and the mean modulus over a profile at I + F = 10.0 and F = 0.01 (DR-31).
- eislock_divf in eislock_pll and the loop bench in fractional mode (DR-32).
