# Bridge edges quantised to the time step

adc_bridge sees a threshold crossing only at the next time point. In a run of the behavioural oscillator and divider alone at a 2 ps step, the divided edge came 0.83 ps late, which by itself exceeds the 0.5 ps settling window.

- Fix: the Verilog-A oscillator bounds the step to half the time left to its next rising crossing, down to 10 fs. The same run then gave 2.7 fs, for about 30% more time points.
- The reference bridge switches at the top of a 1 ps ramp that ends on a breakpoint, so the reference edge has no step jitter either.
