# Behavioural loop model

The model is an ngspice deck of the whole loop in which every block is behavioural and fitted, at each corner, to transistor runs of that corner's cells. It serves three purposes: the cold start from reset to lock with the control logic in the loop, the bandwidth and phase margin after the trim that the logic chose, and the phase step that the loop bench compares with the transistor loop. Every figure on this page is a model figure, fitted to schematic runs.

## Blocks

| Block | Model | Fitted from |
|---|---|---|
| Oscillator | Verilog-A phase integrator (model/eislock_osc.va) with one tuning curve for each of the 16 bands, selected by the band pins | eislock_vco with its divide-by-two and buffer loads at the three preset levels, and four more points over 0.25 to 0.45 V in each band the logic can choose |
| Pump | Verilog-A current (model/eislock_pump.va) with one Icp for each of the 32 trim codes, switched by up and dn | operating points of eislock_bias feeding eislock_cp into the middle preset level |
| Filter | Verilog-A R1, C1 and C2 (model/eislock_filter.va) with a preset switch to the selected level | AC run of eislock_lf, and a transient of eislock_bias into eislock_lf |
| Detector | XSPICE flip-flops, AND gate and reset buffer, with hold joined into the reset | transient of eislock_pfd driving eislock_cp at zero phase error |
| Divider | XSPICE d_fdiv | none (counts exactly) |
| Control logic | the RTL of rtl/ in Icarus through d_cosim, in the wrapper model/eislock_model_ctrl.sv | none |

Every XSPICE gate and bridge has a delay of 1 ps, d_cosim included.

## Equations

The oscillator integrates its frequency deviation from fnom as a state, so its phase is

    phase(t) = fnom t + ∫ (f(vctrl) − fnom) dt + phase0
    f(v) = c0 + c1 x + c2 x² + c3 x³,   x = v − 0.35 V

between the lowest and highest fitted control voltages, continued along the end slope outside them. Its output is 0.35 + 0.35 sin(2π phase / prescale), with prescale 2 in the cold start, where the output stands for the divide-by-two. Three points give a quadratic and more points a least-squares cubic, and the fit fails when it misses a point by more than 1%.

The pump drives Icp(trim) (V(up) − V(dn)) into vctrl. The filter is

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

and `model::fit_filter` solves Y (1 + s R1 C1) = s (C1 + C2) + s² R1 C1 C2 for its three products by weighted least squares, reweighted eight times by |Y (1 + s R1 C1)|. The preset switch draws each capacitor node to the selected level with the time constant tpreset, the slower of the bias cell's two measured steps referred to 1 mV.

Bandwidth and phase margin come from the loop equations of lib/loopdesign.tcl,

    G(s) = Icp Kvco / (N (C1 + C2)) · (1 + s τ2) / (s² (1 + s τ1)) · exp(−s Tref/2)

with Icp for the trim code the logic chose, Kvco the local slope of the chosen band's curve where it gives N fref, and the fitted R1, C1 and C2. The bandwidth is the closed loop's −3 dB frequency.

## Runs

| Procedure | Run | Returns |
|---|---|---|
| `model::icp dir codes` | operating points, up and down for each code | Icp per code (A) |
| `model::filter dir` | AC, 10 kHz to 10 GHz, 10 points a decade | r1, c1, c2, fit_error |
| `model::reset_width dir` | 3 ns transient, ref and fb in phase | mean up and dn pulse width (s) |
| `model::preset_settle dir` | 245 ns transient, low to high and back | up_s, down_s, settled, tau_s |
| `model::sweep dir name points` | the oscillator bench for 2.5 ns at a 2 ps step limit | frequency per point |
| `model::cold dir name params` | the cold start, stopped when locked rises or at 5.5 µs | lock_s, locked, band, trim, nsel, trim levels |
| `model::step dir name params` | the loop from its own equilibrium with fb trailing ref by the step | errors, final, settled, settle_s |

The cold start runs from reset, released at 10 ns, with the middle level on both capacitors. DIVIDE is 3 after reset, so for the other N the wrapper writes it four reference cycles after the release. A run that never locks reports its stop time, 5.49 µs after the release.

The step run starts on the band curve's own solution for N fref, with the oscillator's first rising crossing placed so that fb trails ref by the step at the first compared edge. It keeps a 2 ps step limit and 10 fs edges, and it is settled from the first 20-cycle window within 0.5 ps peak to peak whose mean the last window repeats within 0.25 ps.

## Figures

Model bench, `signoff sim signoff/eislock.toml model --corner tt` (and ss, ff), on the first-cut bias and pump cells and the trim constant 2560. bench_s is the wall time of the bench with other jobs on the machine.

| Corner | N | Band | Trim | Icp (µA) | Kvco (GHz/V) | vctrl at lock (V) | Lock time (µs) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 8 | 14 | 29.173 | 6.6955 | 0.3527 | 3.255 | 8.592 | 64.84 |
| tt | 12 | 5 | 13 | 28.222 | 8.3161 | 0.3301 | 3.255 | 8.603 | 64.85 |
| tt | 14 | 4 | 15 | 30.126 | 9.1166 | 0.3713 | 3.255 | 8.627 | 64.87 |
| tt | 16 | 2 | 14 | 29.173 | 10.7914 | 0.3367 | 3.255 | 8.651 | 64.89 |
| ss | 10 | 6 | 22 | 30.057 | 5.6064 | 0.3573 | 3.255 | 8.654 | 67.69 |
| ss | 12 | 4 | 23 | 30.825 | 6.6443 | 0.3635 | 3.255 | 8.769 | 67.71 |
| ss | 14 | 2 | 23 | 30.825 | 7.9144 | 0.3315 | 3.255 | 8.961 | 67.73 |
| ss | 16 | 1 | 25 | 32.361 | 8.4732 | 0.3498 | 3.255 | 8.806 | 67.71 |
| ff | 10 | 14 | 11 | 34.588 | 7.2719 | 0.3659 | 3.255 | 9.498 | 59.27 |
| ff | 12 | 10 | 10 | 33.334 | 8.8602 | 0.3563 | 3.255 | 9.326 | 58.99 |
| ff | 14 | 8 | 11 | 34.588 | 9.9885 | 0.3768 | 3.300 | 9.347 | 59.02 |
| ff | 16 | 6 | 11 | 34.588 | 11.3694 | 0.3779 | 3.255 | 9.316 | 58.97 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vpreset_low_v | 0.2504 | 0.2403 | 0.2626 |
| vpreset_mid_v | 0.3501 | 0.3340 | 0.3673 |
| vpreset_high_v | 0.4497 | 0.4278 | 0.4720 |
| r1_ohm | 1899.5 | 2279.3 | 1519.5 |
| c1_pf | 45.007 | 54.008 | 36.007 |
| c2_pf | 1.3091 | 1.5674 | 1.0502 |
| filter_fit_error_pct | 0.613 | 0.438 | 0.804 |
| reset_ps | 32.96 | 42.94 | 26.57 |
| preset_settle_up_ns | 48.00 | 56.68 | 36.16 |
| preset_settle_down_ns | 17.70 | 26.56 | 10.36 |
| preset_tau_ns | 9.066 | 10.830 | 6.767 |
| gain_error_3sigma_pct | 91.73 | 77.59 | 107.76 |
| bandwidth_3sigma_low_mhz | 1.540 | 2.482 | 0.000 |
| phase_margin_3sigma_low_deg | 26.96 | 49.55 | 0.00 |
| bandwidth_3sigma_high_mhz | 17.094 | 17.147 | 19.174 |
| phase_margin_3sigma_high_deg | 65.93 | 65.16 | 64.32 |
| bench_s | 241.3 | 192.8 | 201.3 |

The 3-sigma rows move the loop gain by the 3-sigma gain error of 32 mismatch seeds of pump and bias (lib/mismatch.tcl, parts currents and levels), and give the worst N. At ff the error exceeds 100%, so the low-gain loop has no gain and its rows read zero.

- In every cold start the control voltage during the low and high trim counts equals the bias cell's low and high levels to 0.1 mV, because hold keeps the detector, and so the pump, quiet while preset is high.
- Every N locks 3.255 µs after reset at tt and ss, the logic's own minimum. At ff N = 14 needs one more 64-cycle lock window (3.300 µs).
- The first-cut bias cell puts the low level at 0.2403 V at ss and the high level at 0.4720 V at ff, outside 0.25 to 0.45 V, and its preset buffer overshoots upward steps (doc/notes/model-preset-settling.md). The detector's reset pulse is 42.9 ps at ss.
- The planted fault tests/faults/model_c1_decade.patch (C1 of 4.5 pF) gives 15.8 to 15.9 MHz and 16.6° at tt in this bench, so both the bandwidth and phase_margin rows fail while the cold start still locks.
