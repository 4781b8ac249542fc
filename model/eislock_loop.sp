* Eislock behavioural loop

* LOOP
.param fref = 400e6
.param ndiv = 16
.param icp = 30.5e-6
.param r1 = 2.2e3
.param c1 = 30e-12
.param c2 = 0.85e-12
* mismatch is the sink's excess over the source, leak is drawn from vctrl
.param mismatch = 0
.param leak = 0
.param rscale = 1
.param cscale = 1
.param vdd = 0.7
.param cwire = 0.15e-15
.temp 25

* OSCILLATOR
* The band is centred on the target. The ring tunes by about 33% of its centre over 0.2 V,
* so its gain is about 1.67 GHz/V for each GHz.
.param f0 = {ndiv*fref}
.param kgain = 1.67
.param kvco = {kgain*ndiv*fref}
.param v0 = 0.35
.param vpreset = {v0 + (ndiv*fref - f0)/kvco}

* START AND RUN
* d_fdiv counts an input that starts high as a rising edge, so the oscillator must
* start in its low half. The first compared fb edge then comes within half an
* oscillator period, and tskew stays within -38 to 38 ps at 6.4 GHz.
.param tfirst = 40e-12
* fb trails ref by tskew at the first compared edge
.param tskew = 30e-12
.param tstop = 600e-9
.param tmax = 2e-12

* GATE DELAYS
.param tgate = 1e-12
.param treset = 35e-12
.param tramp = 1e-12

.csparam tstop = {tstop}
.csparam tmax = {tmax}

* REFERENCE
* The bridge threshold sits at the top of a 1 ps ramp, and the ramp end is a
* breakpoint, so the digital reference edge carries no time-step jitter.
Vref refin 0 pulse(0 1 {tfirst - tramp - tgate} {tramp} {tramp} {0.5/fref - tramp} {1/fref})
arefadc [refin] [dref] refadc
.model refadc adc_bridge(in_low = 0.99 in_high = 0.99 rise_delay = {tgate} fall_delay = {tgate})

* PHASE FREQUENCY DETECTOR
apullup dhigh tiehigh
.model tiehigh d_pullup(load = 0)
aupflop dhigh dref null dreset dup null pfdflop
adnflop dhigh dfb null dreset ddn null pfdflop
.model pfdflop d_dff(clk_delay = {tgate} set_delay = {tgate} reset_delay = {tgate}
+ rise_delay = {tgate} fall_delay = {tgate} data_load = 0 clk_load = 0 set_load = 0 reset_load = 0)
aboth [dup ddn] dboth pfdand
.model pfdand d_and(rise_delay = {tgate} fall_delay = {tgate} input_load = 0)
aresetdelay dboth dreset resetdelay
.model resetdelay d_buffer(rise_delay = {treset} fall_delay = {treset} input_load = 0)

* CHARGE PUMP
apumpdac [dup ddn] [up dn] pumpdac
.model pumpdac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 0
+ t_rise = {tgate} t_fall = {tgate})
Gsource 0 vctrl up 0 {icp}
Gsink vctrl 0 dn 0 {icp*(1 + mismatch)}
Ileak vctrl 0 {leak}

* LOOP FILTER
R1 vctrl zero {r1*rscale}
C1 zero 0 {c1*cscale}
C2 vctrl 0 {c2*cscale}

* OSCILLATOR
.param phase0 = {1 - ndiv*fref*(tfirst + tskew - 2*tgate)}
Nosc vctrl vco oscillator
.model oscillator eislock_osc f0 = {f0} kvco = {kvco} v0 = {v0} phase0 = {phase0}
+ vmid = 0.35 vamp = 0.35

* FEEDBACK DIVIDER
avcoadc [vco] [dvco] vcoadc
.model vcoadc adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = {tgate} fall_delay = {tgate})
adivider dvco dfb divider
.model divider d_fdiv(div_factor = {ndiv} high_cycles = {ndiv/2} i_count = 0
+ rise_delay = {tgate} fall_delay = {tgate} freq_in_load = 0)

* PROBES
aprobe [dref dfb] [ref fb] probedac
.model probedac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 0
+ t_rise = {tgate} t_fall = {tgate})

.ic v(vctrl) = {vpreset} v(zero) = {vpreset}
.option method = trap

.control
pre_osdi eislock_osc.osdi
save v(ref) v(fb) v(vctrl)
tran $&tmax $&tstop 0 $&tmax uic
rusage time
rusage accept
rusage totiter
set wr_singlescale
set wr_vecnames
option numdgt = 12
wrdata loop.dat v(ref) v(fb) v(vctrl)
let reached = time[length(time) - 1]
echo "reached = $&reached"
echo RUN COMPLETE
.endc

.end
