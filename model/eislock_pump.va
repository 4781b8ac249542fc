`include "disciplines.vams"

module eislock_pump(up, dn, trim4, trim3, trim2, trim1, trim0, out);
    inout up, dn, trim4, trim3, trim2, trim1, trim0, out;
    electrical up, dn, trim4, trim3, trim2, trim1, trim0, out;

    // PUMP CURRENT FOR EACH TRIM CODE
    parameter real icp_0 = 30e-6;
    parameter real icp_1 = 30e-6;
    parameter real icp_2 = 30e-6;
    parameter real icp_3 = 30e-6;
    parameter real icp_4 = 30e-6;
    parameter real icp_5 = 30e-6;
    parameter real icp_6 = 30e-6;
    parameter real icp_7 = 30e-6;
    parameter real icp_8 = 30e-6;
    parameter real icp_9 = 30e-6;
    parameter real icp_10 = 30e-6;
    parameter real icp_11 = 30e-6;
    parameter real icp_12 = 30e-6;
    parameter real icp_13 = 30e-6;
    parameter real icp_14 = 30e-6;
    parameter real icp_15 = 30e-6;
    parameter real icp_16 = 30e-6;
    parameter real icp_17 = 30e-6;
    parameter real icp_18 = 30e-6;
    parameter real icp_19 = 30e-6;
    parameter real icp_20 = 30e-6;
    parameter real icp_21 = 30e-6;
    parameter real icp_22 = 30e-6;
    parameter real icp_23 = 30e-6;
    parameter real icp_24 = 30e-6;
    parameter real icp_25 = 30e-6;
    parameter real icp_26 = 30e-6;
    parameter real icp_27 = 30e-6;
    parameter real icp_28 = 30e-6;
    parameter real icp_29 = 30e-6;
    parameter real icp_30 = 30e-6;
    parameter real icp_31 = 30e-6;
    parameter real mismatch = 0;  // sink excess over the source
    parameter real leak = 0;      // drawn from out

    integer code;
    real icp;

    analog begin
        code = 16*(V(trim4) > 0.5) + 8*(V(trim3) > 0.5) + 4*(V(trim2) > 0.5) + 2*(V(trim1) > 0.5)
            + (V(trim0) > 0.5);
        case (code)
            0: icp = icp_0;
            1: icp = icp_1;
            2: icp = icp_2;
            3: icp = icp_3;
            4: icp = icp_4;
            5: icp = icp_5;
            6: icp = icp_6;
            7: icp = icp_7;
            8: icp = icp_8;
            9: icp = icp_9;
            10: icp = icp_10;
            11: icp = icp_11;
            12: icp = icp_12;
            13: icp = icp_13;
            14: icp = icp_14;
            15: icp = icp_15;
            16: icp = icp_16;
            17: icp = icp_17;
            18: icp = icp_18;
            19: icp = icp_19;
            20: icp = icp_20;
            21: icp = icp_21;
            22: icp = icp_22;
            23: icp = icp_23;
            24: icp = icp_24;
            25: icp = icp_25;
            26: icp = icp_26;
            27: icp = icp_27;
            28: icp = icp_28;
            29: icp = icp_29;
            30: icp = icp_30;
            31: icp = icp_31;
            default: icp = 0;
        endcase

        // up and dn swing 0 to 1
        I(out) <+ -icp*V(up) + icp*(1 + mismatch)*V(dn) + leak;
    end
endmodule
