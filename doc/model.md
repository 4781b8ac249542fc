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

Model bench (`make model CORNER=...`) on the cells of this branch, with the trim constant 2560.

@FIGURES@

The 3-sigma rows move the loop gain by the 3-sigma gain error of 32 mismatch seeds of pump and bias (lib/mismatch.tcl, parts currents and levels), and give the worst N.
