# Pump and bias noise at lock

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so `noisesources::pump` and `noisesources::bias` take each source from .noise at the lock bias point. Every figure here is a schematic estimate.

## Pump

The deck is `bias::pump_fixture` (the bias cell at the middle level feeding the pump, so the bias cell's noise reaches the sources through its mirrors). The output is held at the middle preset level through a zero-volt source whose current drives a unit H source, a noiseless sense. The steering gates are driven through 100 Ω. One run holds four .noise sweeps from 100 Hz to 100 GHz: idle (both sides to the dump), both sides to the output, and each side alone.

At lock both sides are steered to the output for the reset pulse τ and to the dump for the rest of the cycle, a duty d = τ·fref. A source behind a rectangular window w(t) gives, at low frequency,

    S_out = |W0|² S(0) + 2 Σk |Wk|² S(k·fref),   |Wk| = d·sinc(k·d)

and the weights add up to d. White noise much wider than 1/τ is therefore weighted by d, while flicker, which is slow, is weighted by d². The sum runs over the measured spectrum to 100 GHz, and the weight left above it takes the density at 100 GHz.

| Part | How it is taken |
|---|---|
| steered | the window sum over the both-sides spectrum; its white and flicker parts come from a fit of white + flicker/f from 100 Hz to 1 MHz |
| idle | the idle spectrum, weighted by (1 − d)², at its largest density from 100 kHz to 200 MHz. It rises with frequency, through the off switches and the dump buffer's input |
| switching | each steering node's charge C·v, with C from the devices' own capacitances at the operating point and v the node's rms noise to 1 THz. It is counted once as the side turns on (idle noise) and once as it turns off (on noise), with both nodes added as if fully correlated, 2·fref·q² for each event |

The returned white_a2_per_hz is the sum of the three and flicker_a2 is the steered flicker part, so the density into the filter node is white_a2_per_hz + flicker_a2/f. The switching part is a bound. The window sum already holds some of the same charge in the both-sides spectrum above 10 GHz, and the two nodes' own kT/C noise is not correlated.

The up and down sources share the bias chain. Their common noise (half of up alone plus down alone minus both) cancels while both are on, which is the whole pulse at lock. With 2 ps of skew between the pulses it would add (2 ps·fref)² times the common density, 2.4·10⁻²⁸ A²/Hz at ss, under 0.1%.

| Pump, code 16 | ss | tt |
|---|---|---|
| middle level (V) | 0.3328 | 0.3500 |
| reset pulse, model::reset_width (ps) | 33.47 | 25.15 |
| duty | 0.01339 | 0.01006 |
| white_a2_per_hz | 6.46e-25 | 3.39e-25 |
| flicker_a2 | 2.41e-23 | 1.46e-23 |
| flicker corner at the filter node (Hz) | 37 | 43 |
| steered white | 5.55e-25 | 2.72e-25 |
| idle white | 2.98e-26 | 1.84e-26 |
| switching white | 6.11e-26 | 4.86e-26 |
| both sources, white (A²/Hz) | 2.76e-23 | 3.58e-23 |
| both sources, flicker (A²) | 1.35e-19 | 1.44e-19 |
| both sources, flicker corner (Hz) | 4880 | 4020 |
| common noise of the two sides, white | 3.78e-22 | 3.78e-22 |
| psteer node, C and rms noise | 1.54 fF, 2.11 mV | 1.67 fF, 1.74 mV |
| nsteer node, C and rms noise | 1.26 fF, 2.34 mV | 1.37 fF, 1.90 mV |

| white_a2_per_hz, flicker_a2 | code 0 | code 16 | code 31 |
|---|---|---|---|
| ss | 4.28e-25, 6.06e-24 | 6.46e-25, 2.41e-23 | 8.21e-25, 5.28e-23 |
| tt | 2.31e-25, 3.70e-24 | 3.39e-25, 1.46e-23 | 4.31e-25, 3.11e-23 |

- Checks by hand. The both-sides white at ss is 1.7 times 2q·2·Icp (Icp 25.9 µA at code 16), which fits two sources in weak inversion with their cascodes and boosters. The steering nodes' noise is near kT/C (1.89 mV for 1.54 fF at 398 K).
- The pump sits well under the filter's own resistor. Above the filter zero the bias run reads 5.7·10⁻²⁶ A²/Hz at 100 kHz and 9.6·10⁻²⁴ A²/Hz at 200 MHz into vctrl at ss, which is 4kT/R1.

## Bias at vctrl

The bias cell has no voltage path to vctrl. vctrl is a filter node, and everything reaches it as a current. Through the pump current the bias cell is counted in the pump. The dump buffer and the idle sources are counted in the pump's idle part, since the fixture holds the bias cell. That leaves the open preset switch. `noisesources::bias` runs the bias cell at the middle level, feeding the pump, into eislock_lf with the preset switch open and vctrl held through a noiseless sense. An AC run through a zero-volt probe at the filter's vpreset pin gives the switch's transfer admittance |Y|, and .noise gives the preset output's noise S_vp and the whole current noise at vctrl. The bias path is |Y|²·S_vp. Where it stays under 1% of the filter's own noise at every frequency from 100 kHz to 200 MHz, the procedure returns zeros with its reason. Otherwise it fails, because such a path needs an entry of its own in the budget.

| Bias path | ss | tt |
|---|---|---|
| switch admittance at 1 MHz (S) | 3.0e-9 | 1.2e-11 |
| largest share of the filter's own noise | 5.3e-7 at 100 kHz | 4.9e-8 at 200 MHz |
| bias current there (A²/Hz) | 3.0e-32 | 4.3e-31 |
| returned white_v2_per_hz, flicker_v2 | 0, 0 | 0, 0 |

## Failures on the way

- The first deck wrote no spectrum ("no such vector onoise_spectrum"). After .noise the current plot is the integrated one, so each sweep now turns to the plot before it (`setplot previous`) to write its spectrum.
- ngspice on this machine uses KLU by default, which breaks .noise. The decks ask for the sparse solver. The log then says "Using SPARSE 1.3".
- ngspice's summaries of each device's noise are garbled for OSDI devices (names repeated, a device total equal to its flicker part). We use only the output spectrum and onoise_total, and split sources by separate runs and probes.

## Cost

At ss the pump run took 2.3 to 3.1 s and the bias run 2.1 to 3.1 s of one thread, on a shared machine.

Figures come from `noisesources::pump` (code 16, and 0 and 31 where given) and `noisesources::bias`, run by hand on the corner netlists that `signoff sim` writes for ss and tt, with the reset pulse from `model::reset_width` at the same corner.
