`include "disciplines.vams"
`include "constants.vams"

module eislock_osc(vctrl, band3, band2, band1, band0, vco);
    inout vctrl, band3, band2, band1, band0, vco;
    electrical vctrl, band3, band2, band1, band0, vco;
    electrical drift;  // phase gained over fnom, in cycles

    parameter real fnom = 6.4e9 from (0:inf);
    parameter real vcentre = 0.35;
    parameter real vlow = 0.25;
    parameter real vhigh = 0.45;
    parameter real fmin = 0.5e9 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real vmid = 0.35;
    parameter real vamp = 0.35;
    parameter real tfine = 10e-15 from (0:inf);
    parameter real prescale = 1 from [1:inf);  // output divided by this, as by the divide-by-two
    parameter real cstate = 1e-12 from (0:inf);

    // BAND CURVES
    // f = c0 + c1 x + c2 x^2 + c3 x^3 with x = vctrl - vcentre, in Hz
    parameter real c0_0 = 6.4e9;
    parameter real c1_0 = 0;
    parameter real c2_0 = 0;
    parameter real c3_0 = 0;
    parameter real c0_1 = 6.4e9;
    parameter real c1_1 = 0;
    parameter real c2_1 = 0;
    parameter real c3_1 = 0;
    parameter real c0_2 = 6.4e9;
    parameter real c1_2 = 0;
    parameter real c2_2 = 0;
    parameter real c3_2 = 0;
    parameter real c0_3 = 6.4e9;
    parameter real c1_3 = 0;
    parameter real c2_3 = 0;
    parameter real c3_3 = 0;
    parameter real c0_4 = 6.4e9;
    parameter real c1_4 = 0;
    parameter real c2_4 = 0;
    parameter real c3_4 = 0;
    parameter real c0_5 = 6.4e9;
    parameter real c1_5 = 0;
    parameter real c2_5 = 0;
    parameter real c3_5 = 0;
    parameter real c0_6 = 6.4e9;
    parameter real c1_6 = 0;
    parameter real c2_6 = 0;
    parameter real c3_6 = 0;
    parameter real c0_7 = 6.4e9;
    parameter real c1_7 = 0;
    parameter real c2_7 = 0;
    parameter real c3_7 = 0;
    parameter real c0_8 = 6.4e9;
    parameter real c1_8 = 0;
    parameter real c2_8 = 0;
    parameter real c3_8 = 0;
    parameter real c0_9 = 6.4e9;
    parameter real c1_9 = 0;
    parameter real c2_9 = 0;
    parameter real c3_9 = 0;
    parameter real c0_10 = 6.4e9;
    parameter real c1_10 = 0;
    parameter real c2_10 = 0;
    parameter real c3_10 = 0;
    parameter real c0_11 = 6.4e9;
    parameter real c1_11 = 0;
    parameter real c2_11 = 0;
    parameter real c3_11 = 0;
    parameter real c0_12 = 6.4e9;
    parameter real c1_12 = 0;
    parameter real c2_12 = 0;
    parameter real c3_12 = 0;
    parameter real c0_13 = 6.4e9;
    parameter real c1_13 = 0;
    parameter real c2_13 = 0;
    parameter real c3_13 = 0;
    parameter real c0_14 = 6.4e9;
    parameter real c1_14 = 0;
    parameter real c2_14 = 0;
    parameter real c3_14 = 0;
    parameter real c0_15 = 6.4e9;
    parameter real c1_15 = 0;
    parameter real c2_15 = 0;
    parameter real c3_15 = 0;

    integer code;
    real c0, c1, c2, c3, x, xfit, freq, phase, cycle, tnext;

    analog begin
        // BAND SELECT
        code = 8*(V(band3) > 0.5) + 4*(V(band2) > 0.5) + 2*(V(band1) > 0.5) + (V(band0) > 0.5);
        case (code)
            0: begin c0 = c0_0; c1 = c1_0; c2 = c2_0; c3 = c3_0; end
            1: begin c0 = c0_1; c1 = c1_1; c2 = c2_1; c3 = c3_1; end
            2: begin c0 = c0_2; c1 = c1_2; c2 = c2_2; c3 = c3_2; end
            3: begin c0 = c0_3; c1 = c1_3; c2 = c2_3; c3 = c3_3; end
            4: begin c0 = c0_4; c1 = c1_4; c2 = c2_4; c3 = c3_4; end
            5: begin c0 = c0_5; c1 = c1_5; c2 = c2_5; c3 = c3_5; end
            6: begin c0 = c0_6; c1 = c1_6; c2 = c2_6; c3 = c3_6; end
            7: begin c0 = c0_7; c1 = c1_7; c2 = c2_7; c3 = c3_7; end
            8: begin c0 = c0_8; c1 = c1_8; c2 = c2_8; c3 = c3_8; end
            9: begin c0 = c0_9; c1 = c1_9; c2 = c2_9; c3 = c3_9; end
            10: begin c0 = c0_10; c1 = c1_10; c2 = c2_10; c3 = c3_10; end
            11: begin c0 = c0_11; c1 = c1_11; c2 = c2_11; c3 = c3_11; end
            12: begin c0 = c0_12; c1 = c1_12; c2 = c2_12; c3 = c3_12; end
            13: begin c0 = c0_13; c1 = c1_13; c2 = c2_13; c3 = c3_13; end
            14: begin c0 = c0_14; c1 = c1_14; c2 = c2_14; c3 = c3_14; end
            15: begin c0 = c0_15; c1 = c1_15; c2 = c2_15; c3 = c3_15; end
            default: begin c0 = fnom; c1 = 0; c2 = 0; c3 = 0; end
        endcase

        // TUNING CURVE
        // The cubic holds between vlow and vhigh and continues along its end slope outside.
        x = V(vctrl) - vcentre;
        xfit = min(max(x, vlow - vcentre), vhigh - vcentre);
        freq = c0 + xfit*(c1 + xfit*(c2 + xfit*c3)) + (x - xfit)*(c1 + xfit*(2*c2 + 3*xfit*c3));
        freq = max(freq, fmin);

        // PHASE INTEGRATOR
        // Only the deviation from fnom is a state, so the node stays a fraction of a cycle
        // and the solver tolerances keep their meaning over a long run.
        I(drift) <+ cstate*ddt(V(drift)) - cstate*(freq - fnom);
        phase = fnom*$abstime + V(drift) + phase0;

        // OUTPUT
        cycle = phase/prescale;
        V(vco) <+ vmid + vamp*sin(2*`M_PI*cycle);

        // EDGE STEP CONTROL
        // adc_bridge sees a crossing only at the next time point, so the step is halved
        // on the way to each rising crossing. This keeps the divided edge within tfine.
        tnext = prescale*(1.0 - (cycle - floor(cycle)))/max(freq, 1e6);
        $bound_step(max(tfine, 0.5*tnext));
    end
endmodule
