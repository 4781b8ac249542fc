`include "disciplines.vams"
`include "constants.vams"

module eislock_osc(vctrl, vco);
    inout vctrl, vco;
    electrical vctrl, vco;
    electrical drift;  // phase gained over f0, in cycles

    parameter real f0 = 6.4e9;
    parameter real kvco = 6.4e9 from (0:inf);
    parameter real v0 = 0.35;
    parameter real phase0 = 0.0;
    parameter real vmid = 0.35;
    parameter real vamp = 0.35;
    parameter real tfine = 10e-15 from (0:inf);
    parameter real cstate = 1e-12 from (0:inf);

    real freq, phase, tnext;

    analog begin
        // PHASE INTEGRATOR
        // Only the deviation from f0 is a state, so the node stays a fraction of a cycle
        // and the solver tolerances keep their meaning over a long run.
        freq = f0 + kvco*(V(vctrl) - v0);
        I(drift) <+ cstate*ddt(V(drift)) - cstate*(freq - f0);
        phase = f0*$abstime + V(drift) + phase0;

        // OUTPUT
        V(vco) <+ vmid + vamp*sin(2*`M_PI*phase);

        // EDGE STEP CONTROL
        // adc_bridge sees a crossing only at the next time point, so the step is halved
        // on the way to each rising crossing. This keeps the divided edge within tfine.
        tnext = (1.0 - (phase - floor(phase)))/max(freq, 1e6);
        $bound_step(max(tfine, 0.5*tnext));
    end
endmodule
