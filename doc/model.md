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
| `model::sweep dir name points` | the oscillator bench for 3.5 ns at a 2 ps step limit, edges read from 2 ns | frequency per point |
| `model::cold dir name params` | the cold start, stopped when locked rises or at 5.5 µs | lock_s, locked, band, trim, nsel, trim levels, the last close with its control voltage and the first edges after it |
| `model::step dir name params` | the loop held at its start frequency, released between two feedback edges, with the reference placed against them | errors, final, settled, settle_s, slips |
| `model::settle_run dir name params limit` | a step run from a cold start's close, judged every 40 cycles from the 200th by the two-window rule | the same, and window_settled, window_settle_s |

The cold start runs from reset, released at 10 ns, with the middle level on both capacitors. DIVIDE is 3 after reset, so for the other N the wrapper writes it four reference cycles after the release. A run that never locks reports its stop time, 5.49 µs after the release.

The step run starts on the band curve's own solution for N fref, or for N fref moved by a closing error. The detector is held while the oscillator runs at that frequency, so its feedback edges are known. The release and the first compared reference edge are then placed against the third feedback edge. For a phase step the release lies half a reference period after the second edge and the reference edge leads the third by the step, so the step sits on the reference and may be of any size up to about half a period. A closing run takes the release and the compared edge from the transistor run it is compared with. Phase errors are paired from the release as the detector pairs its edges, so a slip is counted. The run keeps a 2 ps step limit and 10 fs edges, and it is settled from the first 20-cycle window within 0.5 ps peak to peak whose mean the last window repeats within 0.25 ps.

The cold start places its edges to about 10 ps and takes 50 ps steps, too coarse for the transistor loop's settling rule. It therefore records its last close, the last fall of hold, with the control voltage there and the first feedback and reference edges after it, read from the digital nodes with eprint. A fine step run then starts from that close, with the band, trim, control voltage and release phase that the cold start reached, and is judged by the loop bench's rule of two 20-cycle windows within 0.5 ps peak to peak whose means agree within 0.2 ps. It reads the digital edges with eprint rather than the probes' waveforms, which keeps each judgement short. The printed lock_time_us is the later of the lock flag (lock_flag_us) and the close plus that settling (close_us, settle_from_close_ns). A fine run that does not settle within 1024 cycles, the sequencer's own time-out, reports the stop time.

## Cold start with the 512-cycle lock detector

Model bench at tt, ss and ff in the signoff run of `.ci/run` on a clean clone of commit ea113fd. Every cold start closes 2.614 µs after the reset's release and raises the lock flag 512 cycles later. The fine run from the close settles well before the flag, so the lock time is the flag's at every corner and N.

| Corner | Settled after the close, N = 10, 12, 14, 16 (ns) | Slips | Lock flag (µs) | Lock time (µs) | bench_s |
|---|---|---|---|---|---|
| tt | 413.7, 366.2, 426.2, 386.2 | 0 | 3.895 | 3.895 | 320.5 |
| ss | 693.7, 706.2, 793.7, 806.2 | 0 | 3.895 | 3.895 | 659.9 |
| ff | 346.2, 336.2, 296.2, 271.2 | 0 | 3.895 | 3.895 | 416.5 |

- The fine runs start from the middle level, off frequency by the band's distance from the target there, so they settle later than the model's phase step (170 to 293 ns in the loop bench of the same run).
- A loop that settled later than 1.28 µs after its close would set the lock time. None does, and the worst leaves 1.1 µs to the 5 µs limit.

## Figures

Model bench at tt, ss and ff in the whole signoff run of `.ci/run` on a clean clone of commit c4823c6 (widened ring, four-high pump sinks, trim constant 2570). bench_s is the wall time of the bench beside the other CI jobs.

| Corner | N | Band | Trim | Icp (µA) | Kvco (GHz/V) | vctrl at lock (V) | Lock time (µs) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 6 | 13 | 28.832 | 8.7681 | 0.3574 | 3.255 | 11.048 | 66.21 |
| tt | 12 | 4 | 11 | 26.852 | 10.9931 | 0.3397 | 3.255 | 10.746 | 66.12 |
| tt | 14 | 3 | 12 | 27.842 | 12.5688 | 0.3497 | 3.255 | 10.921 | 66.18 |
| tt | 16 | 2 | 12 | 27.842 | 14.4496 | 0.3432 | 3.255 | 10.987 | 66.20 |
| ss | 10 | 4 | 17 | 26.657 | 8.1291 | 0.3057 | 3.255 | 11.338 | 67.48 |
| ss | 12 | 3 | 18 | 27.451 | 9.4989 | 0.3259 | 3.255 | 11.372 | 67.47 |
| ss | 14 | 2 | 18 | 27.451 | 11.0013 | 0.3237 | 3.255 | 11.280 | 67.49 |
| ss | 16 | 1 | 18 | 27.451 | 12.5094 | 0.3023 | 3.255 | 11.217 | 67.51 |
| ff | 10 | 10 | 9 | 32.351 | 9.4997 | 0.3737 | 3.255 | 11.307 | 61.52 |
| ff | 12 | 7 | 8 | 31.060 | 11.9265 | 0.3549 | 3.255 | 11.352 | 61.57 |
| ff | 14 | 6 | 10 | 33.641 | 13.0435 | 0.3821 | 3.290 | 11.510 | 61.71 |
| ff | 16 | 4 | 8 | 31.060 | 15.9343 | 0.3527 | 3.255 | 11.373 | 61.59 |

| Figure | tt | ss | ff |
|---|---|---|---|
| vpreset_low_v | 0.2657 | 0.2535 | 0.2788 |
| vpreset_mid_v | 0.3500 | 0.3328 | 0.3673 |
| vpreset_high_v | 0.4271 | 0.4054 | 0.4483 |
| r1_ohm | 1898.8 | 2278.6 | 1518.8 |
| c1_pf | 45.013 | 54.013 | 36.013 |
| c2_pf | 1.3126 | 1.5701 | 1.0542 |
| filter_fit_error_pct | 0.885 | 0.603 | 1.203 |
| reset_ps | 25.15 | 33.46 | 19.80 |
| preset_settle_up_ns | 17.00 | 24.20 | 9.98 |
| preset_settle_down_ns | 12.74 | 23.66 | 7.84 |
| preset_tau_ns | 3.344 | 4.816 | 1.944 |
| gain_error_3sigma_pct | 12.77 | 10.80 | 14.77 |
| bandwidth_3sigma_low_mhz | 9.392 | 9.898 | 9.828 |
| phase_margin_3sigma_low_deg | 65.46 | 67.71 | 59.75 |
| bandwidth_3sigma_high_mhz | 12.517 | 12.771 | 13.083 |
| phase_margin_3sigma_high_deg | 66.42 | 67.04 | 62.73 |
| bench_s | 633.9 | 524.7 | 349.8 |

The 3-sigma rows move the loop gain by the 3-sigma gain error of 32 mismatch seeds of pump, detector and bias (lib/mismatch.tcl, parts currents and levels), and give the worst N.

- In every cold start the control voltage during the low and high trim counts equals the bias cell's low and high levels to 0.1 mV, because hold keeps the detector, and so the pump, quiet while preset is high.
- Every N locks 3.255 µs after reset, the logic's own minimum, except ff at N = 14, which needs one more 64-cycle lock window (3.290 µs).
- With the widened ring Kvco is higher, so the trim codes fell to 8 to 18 and every corner keeps room at both ends of the 32 codes. On the earlier ring the ss trim sat at code 31 at every N.
- Beside three loop jobs in CI the bench took 5.8 to 10.6 minutes, over the 5 minutes of one thread that it aims at. The oscillator sweeps are most of it (doc/notes/model-bench-time.md, ci-time.md).
- The first-cut cells gave a 3-sigma gain error of 78 to 108% and a 42.9 ps reset pulse at ss (doc/notes/model-gain-spread.md).
- The planted fault tests/faults/model_c1_decade.patch (C1 of 4.5 pF) gave 15.8 to 15.9 MHz and 16.6° at tt on the first-cut cells, so both the bandwidth and phase_margin rows fail while the cold start still locks. signoff's fault check reruns it.
