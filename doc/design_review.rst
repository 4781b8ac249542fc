Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. DR-1 to DR-12 are the faults they showed, each with a failing case worked by hand, and the plan was fixed before the blocks were drawn. DR-13 was found on the behavioural loop during bring-up and changes the plan's filter; it has not had an independent review. The status column says what has been run so far, and each figure names the bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A band moves with 1/(rscale·cscale) because the ring current is set by a resistor and most of the node capacitance is in the bank. At ff the bottom of a 3.3 GHz band reaches about 4.7 GHz and N = 10 ends in cal_fail. At ss an 8.0 GHz top falls to 6.7 GHz.
     - blocks lock
     - Bank spans 2.4 to 8.8 GHz at tt, every band spans at least 20% of its centre, top step at most 14%.
     - osc bench rows range_bottom, range_top, band_overlap at tt, ss and ff; crossing runs
     - Met at tt, ss and ff. Lowest band 2.27, 1.96 and 3.04 GHz, highest 9.46, 8.01 and 12.11 GHz, least overlap 61.1, 54.8 and 67.3% (osc bench). Top step 12.3% at tt. The crossing runs are not done.
   * - DR-2
     - With fc = 8 MHz the closed-loop bandwidth is 12.4 MHz once the half-period sampling delay is counted, and the error stack reaches 16 MHz at ss.
     - misses a row
     - Bandwidth is read as the −3 dB figure with the sampling delay. fc near 7 MHz. Error stack at most ±20%.
     - model bench rows bandwidth and phase_margin at every N and corner
     - Open. The model bench is not built. The loop equations of the behavioural loop give 10.6 MHz and 63.7° at tt for the filter in use (model/run_loop.tcl).
   * - DR-3
     - Switches in the drain leg let the cascode drain swing to a rail while off. Its charge is dumped at turn-on and the weak-inversion booster needs about a nanosecond to recover, far longer than a 40 ps pulse. A DC bench sees none of it.
     - misses a row
     - Current steering into a dump node held at vctrl by a transistor buffer. The pump bench prints charge per pulse for up and down.
     - pump bench charge figures, static_phase_error row
     - Built. At tt a 40 ps pulse delivers 1.230 fC up and 1.220 fC down against 1.243 fC of I·t, and 0.013 fC net when both pulse together, 0.42 ps of pump time (pump bench). The static_phase_error row is open.
   * - DR-4
     - A weak-inversion booster's VGS falls 1 to 1.5 mV/K, so a fixed booster bias leaves the current source under 20 mV at ss and 125 °C or overruns the headroom cold.
     - blocks lock
     - Each booster's current comes from a replica of its stack, holding the source drains at 100 to 120 mV from their rail.
     - pump_mismatch row at ss and ff, crossing runs
     - Built. Pump mismatch 0.10% at tt, 0.72% at ss and 0.08% at ff over 0.25 to 0.45 V at trim 0, 16 and 31 (pump bench). The crossing runs are not done.
   * - DR-5
     - Nothing stops the detector during calibration, so the pump drives the preset switch and moves both trim levels toward the middle. Icp and bandwidth come out 5 to 7% high.
     - misses a row
     - eislock_pfd and eislock_pll have a hold input that keeps both flops in reset. The sequencer asserts it with preset.
     - model cold start, logic bench hold check
     - Hold is built in eislock_pfd and eislock_pll and the loop bench uses it to start the loop. The logic and the model cold start are not built.
   * - DR-6
     - A transistor loop preset to the model's control voltage starts off frequency by the model's fit error, which biases the static error read at 400 ns.
     - misses a row
     - The preset comes from a fine sweep of the same corner's oscillator, and the held loop's own feedback period corrects it to within 0.1% of N·fref.
     - loop bench rows lock, static_phase_error, model_agreement
     - Built. The held loop starts −41.5 ppm (tt), −78.9 ppm (ss) and −35.1 ppm (ff) from N·fref (loop bench). model_agreement is open.
   * - DR-7
     - The plan's own figures give 5.6 to 6.1 ps of systematic error, and 36-fin sources give 10 to 16 ps at 3σ. The open preset switch leaks one way into vctrl.
     - misses a row
     - Systematic at most 6 ps, 3σ at most 8 ps. Reset pulse 30 to 40 ps, pump sources of 80 fins or more, net leakage at most 5 nA at 125 °C through a T-type preset switch.
     - loop bench mismatch samples, static_phase_error at ss
     - Built with 96-fin pump sources and a T-type preset switch. The nominal static error is 7.92, 5.46 and 8.77 ps at tt, ss and ff (loop bench), above the 6 ps systematic budget. Driven by the detector at zero phase error the pump leaves −6.19, −5.99 and −5.65 ps of net charge (pump bench), so switch charge injection is most of it. It is not yet fixed. The mismatch samples are not built.
   * - DR-8
     - A 4-step binary search never counts both bands around the target, so it can pick a band a whole step away and settle near 0.48 V at ss.
     - misses a row
     - A fifth count of the neighbouring band, keeping the nearer.
     - logic bench band-edge case, model cold start
     - Open. The logic is not built. The loop bench picks the band nearest N·fref from a sweep of all 16 bands.
   * - DR-9
     - A reference 1% beyond band 0 reads 63 or 64 in every window, so lock is declared while cycles slip. One farther out hangs with neither lock nor cal_fail.
     - false lock
     - Reachability from the trim counts, a running cycle-difference lock detector, a time-out after close, a new search after loss of lock or a write to N.
     - logic bench out-of-band and slipping cases
     - Open. The logic is not built.
   * - DR-10
     - A band-0 override or a high reference drives the ring to 10 to 12 GHz at ff. A divider rated to 8.5 GHz drops edges and the loop runs to the rail.
     - blocks lock
     - eislock_div2 and eislock_div58 count correctly up to the ring's ceiling at every corner.
     - divider bench at the ring's ceiling at ff
     - Covered at each corner by the osc bench, which runs div2 and div58 with the ring at its ceiling for M = 5 to 8 and counts every feedback period. The ceiling is 10.94, 8.67 and 14.86 GHz at tt, ss and ff, with no miscount.
   * - DR-11
     - The loop bench of one corner is 30 to 45 minutes of one thread with about 300 devices.
     - wastes a review cycle
     - The loop deck stays near 200 devices and the run form is chosen from the measured time of the whole per-corner job.
     - CI log times of the loop bench
     - Measured: the whole loop bench job takes 11.4 minutes of one thread at tt when run alone, and 12.5, 17.0 and 13.5 minutes at tt, ss and ff in the CI run with the other benches beside it (loop bench figures). The whole transistor loop is kept as the run form.
   * - DR-12
     - A ring of 4 mW at 125 °C with a 20 to 40 MHz flicker corner gives 3.5 to 5 ps of jitter from the oscillator alone.
     - misses a row
     - The oscillator may take up to 8 mW.
     - noise bench jitter row
     - The whole loop takes 5.39 mW at tt (loop bench), and the ring took 4.9 mW at 6.4 GHz in a design run of the oscillator alone. The noise bench is not built.
   * - DR-13
     - With the zero at fc/5 and C1/C2 = 25 the phase error undershoots and then creeps back with the zero's time constant. The 20-cycle test of 0.5 ps passes on the flat floor of the undershoot, 70 ns after the step, while the error is still 3.8 ps from its final value (behavioural loop, 10 MHz bandwidth). Lock would be declared early and the static error read 3.8 ps off.
     - misses a row
     - Zero at fc/3 and C1/C2 = 35 (R1 2.2 kΩ, C1 30 pF, C2 0.85 pF at Icp 30.5 µA and Kvco 10.7 GHz/V). The tail goes, the test passes 195 ns after the step with the error 0.25 ps from its final value, and the loop equations give a phase margin of 61.4 to 65.0° and a bandwidth of 8.7 to 13.1 MHz for Icp from 24.4 to 38.1 µA (model/run_loop.tcl).
     - behavioural loop (model/run_loop.tcl), loop bench
     - Built in eislock_lf. The transistor loop settles 167.5, 302.5 and 197.5 ns after the step at tt, ss and ff (loop bench).
