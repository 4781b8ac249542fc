`include "disciplines.vams"

module eislock_filter(in, zero, preset, sel1, sel0);
    inout in, zero, preset, sel1, sel0;
    electrical in, zero, preset, sel1, sel0;

    parameter real r1 = 475 from (0:inf);
    parameter real c1 = 180e-12 from (0:inf);
    parameter real c2 = 5.2e-12 from (0:inf);

    // PRESET
    // Each capacitor node is drawn to the selected level with the time constant tpreset
    // that the bias cell shows into the filter.
    parameter real vlow = 0.25;
    parameter real vmiddle = 0.35;
    parameter real vhigh = 0.45;
    parameter real tpreset = 5e-9 from (0:inf);

    real level, on;

    analog begin
        // FILTER
        I(in, zero) <+ V(in, zero)/r1;
        I(zero) <+ c1*ddt(V(zero));
        I(in) <+ c2*ddt(V(in));

        // PRESET SWITCH
        level = (V(sel1) > 0.5) ? vhigh : ((V(sel0) > 0.5) ? vmiddle : vlow);
        on = (V(preset) > 0.5) ? 1.0/tpreset : 0.0;
        I(zero) <+ on*c1*(V(zero) - level);
        I(in) <+ on*c2*(V(in) - level);
    end
endmodule
