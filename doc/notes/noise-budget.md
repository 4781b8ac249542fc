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
