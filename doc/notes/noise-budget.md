# Noise budget

The noise budget (model/noise_budget.py) takes the fitted loop of one corner and one N, the ring's impulse sensitivity and device noise, and the noise of the other blocks, and shapes each source by its own transfer to the output phase. It prints the integrated jitter from 100 kHz to 200 MHz, in total and for each source, and the closed-loop phase noise at four offsets. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure of the budget is an estimate from simulated sensitivities and device noise, and a model figure.

    python3 model/noise_budget.py INPUT.json [--table FILE]

## Loop

We use the loop equations of the loop design script,

    G(s) = Icp Kvco / (N (C1 + C2)) · (1 + s τ2) / (s² (1 + s τ1)) · exp(−s Td)
         = Icp/(2π) · Z(s) · 2π Kvco / s · 1/N · exp(−s Td)
    Z(s) = (1 + s τ2) / (s (C1 + C2) (1 + s τ1)),   τ2 = R1 C1,   τ1 = τ2 C2 / (C1 + C2)

with Kvco in Hz/V, Icp in A and Td = Tref/2 unless the input gives delay_s. On three loops run through the loop design script in tclsh, the budget's bandwidth and phase margin agree with its printed ten digits, and the unit tests hold them within 1e-7 of the bandwidth and 1e-5° of margin.

## Sources

Every density is one-sided. A flicker term is written as its level over f.

| Source | Density at its injection point | Output phase per unit of the source |
|---|---|---|
| Ring (vco) | free-running phase, S_vco = (W + F/f) / (2πf)² rad²/Hz | 1 / (1 + G) |
| Feed converter (feed) | S_v = white + flicker/f, V²/Hz at vctrl | (2π Kvco / s) / (1 + G) |
| Bias (bias) | S_v = white + flicker/f, V²/Hz at vctrl | (2π Kvco / s) / (1 + G) |
| Filter resistor (r1) | 4 k T R1, V²/Hz in series with R1 | H_R(s) (2π Kvco / s) / (1 + G) |
| Pump (pump) | S_i = white + flicker/f, A²/Hz into the filter node | Z(s) (2π Kvco / s) / (1 + G) |
| Detector (detector) | 8π² fref σ² rad²/Hz at the reference input | N G / (1 + G) |
| Divider (divider) | 8π² fref σ² rad²/Hz at the feedback input | N G / (1 + G) |
| Reference (reference) | 2·10^(Lfloor/10) + 2·10^(L10k/10) · 10 kHz / f rad²/Hz | N G / (1 + G) |

Voltage noise at vctrl gives (Kvco/f)² S_v |1/(1 + G)|² at the output. R1's noise reaches vctrl through the divider of the filter with the pump output open,

    H_R(s) = (1/(s C2)) / (R1 + 1/(s C1) + 1/(s C2)) = C1 / (C1 + C2) · 1 / (1 + s τ1)

and then travels as noise at vctrl. The pump's path equals (2π/Icp) N G/(1 + G) apart from the sampling delay, which the pump's own noise does not pass, so in power the pump is referred to the detector input by (2π/Icp)².

## Ring

Each ring node carries its ISF Γ(τ) in rad/C, the lasting phase shift of the ring per coulomb injected at τ, and the short-circuit noise current of its devices through the cycle, i_w(τ) + i_f(τ)/f. In the linear time-variant model

    W = Σ_nodes mean_τ[Γ² i_w]
    F = Σ_nodes (mean_τ[Γ √i_f])²
    S_vco(f) = (W + F/f) / (2πf)²

White noise folds down from every harmonic of the effective ISF, while only its dc part upconverts the flicker noise. The flicker corner of the free ring, where its 1/f³ part meets its 1/f² part, is F/W. The ISF and the noise samples come on their own τ points, so both are interpolated linearly onto one uniform grid of at least 4096 points through the period, wrapped at the period.

## Timing jitter

A white timing error of σ rms on every reference edge is a phase error of 2π fref Δt at the detector, sampled at fref. Its variance (2π fref σ)² spreads evenly over −fref/2 to fref/2 with the two-sided density (2π fref σ)²/fref, so the one-sided density is

    S_φ,in = 2 (2π fref)² σ² / fref = 8π² fref σ²

and its integral to fref/2 gives back the edge variance. Far inside the loop the output phase is N times the input phase, so the output timing jitter there equals σ, and the unit tests check this.

## Figures

The jitter integrates each output spectrum on a logarithmic grid of 200 points a decade from 100 kHz to 200 MHz with the trapezoid rule in linear frequency:

    jitter = √(∫ S_φ,out df) / (2π fout)

The phase noise is L(f) = 10 log10(S_φ,out / 2) in dBc/Hz, single sideband, at the exact offsets.

| Output | Meaning |
|---|---|
| jitter_ps | all sources, ps rms |
| jitter_vco_ps, jitter_feed_ps, jitter_bias_ps, jitter_pump_ps, jitter_r1_ps, jitter_detector_ps, jitter_divider_ps, jitter_reference_ps | each source alone, ps rms |
| pn_100k_dbc, pn_1m_dbc, pn_10m_dbc, pn_100m_dbc | closed loop, all sources, dBc/Hz |
| vco_free_pn_1m_dbc | free-running ring at 1 MHz, dBc/Hz |
| vco_flicker_corner_hz | F/W of the free ring, Hz |

| ripple_jitter_ps | rms time error of the supply sinusoid at its worst frequency, ps, printed only with the supply key |
| ripple_worst_hz | frequency of that sinusoid, Hz, printed only with the supply key |

With --table the budget writes a header line and one row for each grid frequency. The columns are the frequency, the total, the free ring and every source at the output, in dBc/Hz. A silent source prints -inf.

## Supply ripple

The optional key supply holds the oscillator's static pushing, pushing_hz_per_v, and the peak of a supply sinusoid, ripple_v. A sinusoid of A volts at f moves the ring's frequency by Kpush A and its free phase by Kpush A / f rad peak. The loop passes this to the output as it does the ring's own phase, by 1/(1 + G), so

    ripple = |Kpush| A / f · |1 / (1 + G(f))| / (√2 · 2π fout)

in seconds rms, taken at its worst frequency on the jitter grid from 100 kHz to 200 MHz. It is an estimate from the static pushing and the loop equations. It leaves out the ripple on the other blocks and any change of the pushing with frequency, which the osc bench checks at 50 MHz (VCO supply pushing, Measurement).

## Assumptions

- The reference is not simulated. Its phase noise is an assumed level carried in the input, a floor and a 1/f part quoted by its own level at 10 kHz (−150 and −135 dBc/Hz in the test input).
- The noise of different devices, nodes and blocks is treated as uncorrelated, so every source adds in power.
- The pump output is taken as an ideal current source for R1's divider, and R1 is at the corner's temperature.
- The pump's density is its average over a reference cycle, and the detector and divider jitters are white and independent from edge to edge.
- The loop is the continuous-time loop with the Tref/2 delay. It is rough above about fref/10, and the band ends at fref/2, where sampling effects are not modelled.

## Input checks

The budget exits non-zero with a message on stderr, and prints nothing on stdout, for a missing or unreadable file, invalid JSON, NaN or infinity, a missing key, a value that is not a number, a non-positive loop value or a negative delay, a negative density or jitter, a ring node that has an ISF and no noise or the reverse, fewer than two points in a table, τ points that do not rise or leave the period, a ring period more than 5% from 1/fout, fout not N·fref, R1 or its temperature that differ from the loop and the corner, and a ring without white noise. A supply key must hold a finite pushing other than zero and a positive ripple. delay_s and supply are the only optional keys.

## Sources at every N and figure of merit

The noise bench prints each source's jitter at every N it runs, as jitter_n<N>_<source>_ps, beside the figures of the worst N. It then runs the whole transistor PLL with its spine load, held at N = 16 with the bench's own band, trim and lock control, the detector held and the reference still. The held run stops at 80 ns and is averaged over its last eight feedback periods, with a 0 V source in each block's supply, by the same procedure that gives the loop bench's power by block. pll_power_mw is the sum of the PLL's blocks, without the bench's spine repeater. The figure of merit takes the total jitter at N = 16 and that power:

    fom_db = 10 log10(σ² / 1 s² · P / 1 mW)

The unit tests hold it to −240 dB at 1 ps and 1 mW, tell 2 ps at 4 mW from 4 ps at 2 mW, and fail on a power of zero or a jitter that is not a number.

Random jitter by source, ps rms, an estimate from the noise bench at ss (schematic, model cards at ss) on commit 6eb5eb5 with the split of the ring's noise procedures and this figure of merit added:

| Source | N = 10 | N = 12 | N = 14 | N = 16 |
|---|---|---|---|---|
| Ring devices (vco) | 0.3201 | 0.3153 | 0.3056 | 0.3562 |
| Feed converter (feed) | 1.3588 | 1.3431 | 1.2535 | 1.3982 |
| Bias (bias) | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| Pump (pump) | 0.3416 | 0.3430 | 0.3278 | 0.3590 |
| Filter resistor (r1) | 1.4271 | 1.4339 | 1.3518 | 1.5220 |
| Detector timing (detector) | 0.0488 | 0.0490 | 0.0482 | 0.0498 |
| Divider timing (divider) | 0.0322 | 0.0323 | 0.0316 | 0.0327 |
| Reference, assumed level (reference) | 0.0724 | 0.0726 | 0.0716 | 0.0737 |
| All sources | 2.0275 | 2.0213 | 1.8995 | 2.1299 |

| Figure at ss, N = 16 | Value |
|---|---|
| pll_power_mw, held near lock (schematic) | 2.9856 |
| Spine repeater of the bench (mW) | 0.0255 |
| Held feedback frequency against fref (%) | 0.289 |
| fom_db (estimate, from the jitter estimate) | −228.68 |
| Held run with sensed supplies (s) | 156.4 |

- The whole noise bench took 580.7 s alone on the machine.
- In the same run the supply power of 8-period windows rose from 2.9893 mW at 8 to 28 ns to 3.0077, 3.0108 and 3.0112 mW in the windows ending at 58, 68 and 78 ns, bench repeater included. The last two differ by 0.01%.
- The held loop drew 2% more than the locked one at tt (4.320 against 4.225 mW, datasheet, Power by block). With the locked loop's 2.93 mW at ss from the loop bench of the signoff run of commit ea113fd (README, Results), the same jitter gives −228.76 dB, so we expect about −228.8 dB for the locked PLL.
- The loop bench at tt on the same tree, whose power by block now comes from that shared procedure, printed power by block, held total and locked total equal to the datasheet's Power by block section in every digit (held 4.3201 mW, locked 4.225 mW).
