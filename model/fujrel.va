// Fujrel monitor behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Macros rather than analog functions, because OpenVAF returned wrong values from nested function calls
`define step(x, width) (0.5 * (1 + tanh((x) / (width))))
`define mix(low, high, share) ((low) + ((high) - (low)) * (share))
`define coarse(p0, p1, p2, p3, p4, p5, p6, p7) `mix(`mix(`mix(p0, p1, bit0), `mix(p2, p3, bit0), bit1), `mix(`mix(p4, p5, bit0), `mix(p6, p7, bit0), bit1), bit2)

module fujrel(VDD, VSS, VREF, FORCE, TEST_EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, NRST, TOUT);
    inout VDD, VSS, VREF, FORCE, TEST_EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, NRST, TOUT;
    electrical VDD, VSS, VREF, FORCE, TEST_EN, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, NRST, TOUT;

    // BAD as a share of its full level, and the timing capacitor
    // BAD is a continuous state, because OpenVAF compiles cross and transition but gives wrong results with them.
    electrical bad, cap;

    // divider ratio TAP / TOP of each coarse code with TRIM4..3 low, with BAD low
    parameter real good0 = 91.0 / 171 from (0:1);
    parameter real good1 = 92.0 / 171 from (0:1);
    parameter real good2 = 93.0 / 171 from (0:1);
    parameter real good3 = 94.0 / 171 from (0:1);
    parameter real good4 = 95.0 / 171 from (0:1);
    parameter real good5 = 96.0 / 171 from (0:1);
    parameter real good6 = 97.0 / 171 from (0:1);
    parameter real good7 = 98.0 / 171 from (0:1);

    // the same with BAD high, the hysteresis segment bypassed
    parameter real bad0 = 84.0 / 164 from (0:1);
    parameter real bad1 = 85.0 / 164 from (0:1);
    parameter real bad2 = 86.0 / 164 from (0:1);
    parameter real bad3 = 87.0 / 164 from (0:1);
    parameter real bad4 = 88.0 / 164 from (0:1);
    parameter real bad5 = 89.0 / 164 from (0:1);
    parameter real bad6 = 90.0 / 164 from (0:1);
    parameter real bad7 = 91.0 / 164 from (0:1);

    // fine setting 1, TRIM3 high, the half unit shorted, with BAD low and high
    parameter real good0_1 = 91.0 / 170.5 from (0:1);
    parameter real good1_1 = 92.0 / 170.5 from (0:1);
    parameter real good2_1 = 93.0 / 170.5 from (0:1);
    parameter real good3_1 = 94.0 / 170.5 from (0:1);
    parameter real good4_1 = 95.0 / 170.5 from (0:1);
    parameter real good5_1 = 96.0 / 170.5 from (0:1);
    parameter real good6_1 = 97.0 / 170.5 from (0:1);
    parameter real good7_1 = 98.0 / 170.5 from (0:1);
    parameter real bad0_1 = 84.0 / 163.5 from (0:1);
    parameter real bad1_1 = 85.0 / 163.5 from (0:1);
    parameter real bad2_1 = 86.0 / 163.5 from (0:1);
    parameter real bad3_1 = 87.0 / 163.5 from (0:1);
    parameter real bad4_1 = 88.0 / 163.5 from (0:1);
    parameter real bad5_1 = 89.0 / 163.5 from (0:1);
    parameter real bad6_1 = 90.0 / 163.5 from (0:1);
    parameter real bad7_1 = 91.0 / 163.5 from (0:1);

    // fine setting 2, TRIM4 high, the unit shorted, with BAD low and high
    parameter real good0_2 = 91.0 / 170.0 from (0:1);
    parameter real good1_2 = 92.0 / 170.0 from (0:1);
    parameter real good2_2 = 93.0 / 170.0 from (0:1);
    parameter real good3_2 = 94.0 / 170.0 from (0:1);
    parameter real good4_2 = 95.0 / 170.0 from (0:1);
    parameter real good5_2 = 96.0 / 170.0 from (0:1);
    parameter real good6_2 = 97.0 / 170.0 from (0:1);
    parameter real good7_2 = 98.0 / 170.0 from (0:1);
    parameter real bad0_2 = 84.0 / 163.0 from (0:1);
    parameter real bad1_2 = 85.0 / 163.0 from (0:1);
    parameter real bad2_2 = 86.0 / 163.0 from (0:1);
    parameter real bad3_2 = 87.0 / 163.0 from (0:1);
    parameter real bad4_2 = 88.0 / 163.0 from (0:1);
    parameter real bad5_2 = 89.0 / 163.0 from (0:1);
    parameter real bad6_2 = 90.0 / 163.0 from (0:1);
    parameter real bad7_2 = 91.0 / 163.0 from (0:1);

    // fine setting 3, both high, one and a half units shorted, with BAD low and high
    parameter real good0_3 = 91.0 / 169.5 from (0:1);
    parameter real good1_3 = 92.0 / 169.5 from (0:1);
    parameter real good2_3 = 93.0 / 169.5 from (0:1);
    parameter real good3_3 = 94.0 / 169.5 from (0:1);
    parameter real good4_3 = 95.0 / 169.5 from (0:1);
    parameter real good5_3 = 96.0 / 169.5 from (0:1);
    parameter real good6_3 = 97.0 / 169.5 from (0:1);
    parameter real good7_3 = 98.0 / 169.5 from (0:1);
    parameter real bad0_3 = 84.0 / 162.5 from (0:1);
    parameter real bad1_3 = 85.0 / 162.5 from (0:1);
    parameter real bad2_3 = 86.0 / 162.5 from (0:1);
    parameter real bad3_3 = 87.0 / 162.5 from (0:1);
    parameter real bad4_3 = 88.0 / 162.5 from (0:1);
    parameter real bad5_3 = 89.0 / 162.5 from (0:1);
    parameter real bad6_3 = 90.0 / 162.5 from (0:1);
    parameter real bad7_3 = 91.0 / 162.5 from (0:1);
    parameter real string_resistance = 2.39e6 from (0:inf);

    // comparator, TAP minus VREF at each decision on a still rail
    parameter real offset_fall = 0.32e-3;
    parameter real offset_rise = 0.38e-3;
    parameter real response = 0.77e-6 from (0:inf);
    parameter real overdrive = 0.127 from (0:inf);
    parameter real exponent = 0.52 from (0:inf);
    parameter real sharpness = 20e-6 from (0:inf);

    // release delay
    parameter real capacitance = 1.594e-12 from (0:inf);
    parameter real charge_current = 24.0e-9 from (0:inf);
    parameter real clear_current = 9.7e-6 from (0:inf);
    parameter real threshold = 0.467 from (0:1);

    // bias, supply and outputs
    parameter real bias_ok_rail = 0.76 from (0:inf);
    parameter real quiescent_current = 1.01e-6 from [0:inf);
    parameter real output_resistance = 1e3 from (0:inf);
    parameter real logic_width = 10e-3 from (0:inf);

    real rail, test, bit0, bit1, bit2, bit3, bit4, ratio_good, ratio_bad, top, state, ratio, tap, decision;
    real good_fine0, good_fine1, good_fine2, good_fine3, bad_fine0, bad_fine1, bad_fine2, bad_fine3;
    real margin, magnitude, rate, target, bias_ok, asserted, clear, released;

    analog begin
        rail = V(VDD, VSS);

        // logic inputs read at half the rail
        test = `step(V(TEST_EN, VSS) - 0.5 * rail, logic_width);
        bit0 = `step(V(TRIM0, VSS) - 0.5 * rail, logic_width);
        bit1 = `step(V(TRIM1, VSS) - 0.5 * rail, logic_width);
        bit2 = `step(V(TRIM2, VSS) - 0.5 * rail, logic_width);
        bit3 = `step(V(TRIM3, VSS) - 0.5 * rail, logic_width);
        bit4 = `step(V(TRIM4, VSS) - 0.5 * rail, logic_width);

        // divider ratio of the coarse code at each fine setting, then of the fine setting
        good_fine0 = `coarse(good0, good1, good2, good3, good4, good5, good6, good7);
        good_fine1 = `coarse(good0_1, good1_1, good2_1, good3_1, good4_1, good5_1, good6_1, good7_1);
        good_fine2 = `coarse(good0_2, good1_2, good2_2, good3_2, good4_2, good5_2, good6_2, good7_2);
        good_fine3 = `coarse(good0_3, good1_3, good2_3, good3_3, good4_3, good5_3, good6_3, good7_3);
        ratio_good = `mix(`mix(good_fine0, good_fine1, bit3), `mix(good_fine2, good_fine3, bit3), bit4);
        bad_fine0 = `coarse(bad0, bad1, bad2, bad3, bad4, bad5, bad6, bad7);
        bad_fine1 = `coarse(bad0_1, bad1_1, bad2_1, bad3_1, bad4_1, bad5_1, bad6_1, bad7_1);
        bad_fine2 = `coarse(bad0_2, bad1_2, bad2_2, bad3_2, bad4_2, bad5_2, bad6_2, bad7_2);
        bad_fine3 = `coarse(bad0_3, bad1_3, bad2_3, bad3_3, bad4_3, bad5_3, bad6_3, bad7_3);
        ratio_bad = `mix(`mix(bad_fine0, bad_fine1, bit3), `mix(bad_fine2, bad_fine3, bit3), bit4);

        // divider top from the rail, or from FORCE in test mode
        top = `mix(rail, V(FORCE, VSS), test);
        I(VDD, VSS) <+ (1 - test) * rail / string_resistance;
        I(FORCE, VSS) <+ test * V(FORCE, VSS) / string_resistance;

        // BAD bypasses the bottom segment once it has switched, so the tap steps down as it asserts
        state = V(bad, VSS);
        asserted = `step(state - 0.5, 0.02);
        ratio = `mix(ratio_good, ratio_bad, asserted);
        tap = top * ratio;
        decision = V(VREF, VSS) + `mix(offset_fall, offset_rise, asserted);
        margin = decision - tap;

        // BAD relaxes towards its decision, faster with more overdrive
        // The small floor on the rate keeps the state's conductance at zero margin. The equation is scaled to a
        // microfarad so that its charge sits well above the solver's charge tolerance.
        target = `step(margin, sharpness);
        magnitude = sqrt(margin * margin + sharpness * sharpness);
        rate = pow((magnitude + 1e-3 * overdrive) / (magnitude + overdrive), exponent) / response;
        I(bad, VSS) <+ 1e-6 * (ddt(state) + rate * (state - target));

        // timing capacitor charged by the mirror and cleared by BAD outside test mode, or while the bias is not good
        bias_ok = `step(rail - bias_ok_rail, logic_width);
        clear = 1 - bias_ok * (1 - asserted * (1 - test));
        I(VDD, cap) <+ bias_ok * charge_current * tanh((rail - V(cap, VSS)) / 50e-3);
        I(cap, VSS) <+ clear * clear_current * tanh(V(cap, VSS) / 50e-3);
        I(cap, VSS) <+ ddt(capacitance * V(cap, VSS));

        // NRST released once the capacitor passes the threshold
        released = bias_ok * `step(V(cap, VSS) - threshold * rail, logic_width);
        I(NRST, VSS) <+ (V(NRST, VSS) - released * rail) / output_resistance;

        // TOUT shows GOOD in test mode and is low otherwise
        I(TOUT, VSS) <+ (V(TOUT, VSS) - test * (1 - asserted) * rail) / output_resistance;

        // supply current of the comparator, bias and delay
        I(VDD, VSS) <+ bias_ok * quiescent_current;
    end
endmodule
