// Fujrel monitor behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Macros rather than analog functions, because OpenVAF returned wrong values from nested function calls
`define step(x, width) (0.5 * (1 + tanh((x) / (width))))
`define mix(low, high, share) ((low) + ((high) - (low)) * (share))

module fujrel(VDD, VSS, VREF, FORCE, TEST_EN, TRIM2, TRIM1, TRIM0, NRST, TOUT);
    inout VDD, VSS, VREF, FORCE, TEST_EN, TRIM2, TRIM1, TRIM0, NRST, TOUT;
    electrical VDD, VSS, VREF, FORCE, TEST_EN, TRIM2, TRIM1, TRIM0, NRST, TOUT;

    // BAD as a share of its full level, and the timing capacitor
    // BAD is a continuous state, because OpenVAF compiles cross and transition but gives wrong results with them.
    electrical bad, cap;

    // divider ratio TAP / TOP of each code, with BAD low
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

    real rail, test, bit0, bit1, bit2, ratio_good, ratio_bad, top, state, ratio, tap, decision;
    real good01, good23, good45, good67, good03, good47, bad01, bad23, bad45, bad67, bad03, bad47;
    real margin, magnitude, rate, target, bias_ok, asserted, clear, released;

    analog begin
        rail = V(VDD, VSS);

        // logic inputs read at half the rail
        test = `step(V(TEST_EN, VSS) - 0.5 * rail, logic_width);
        bit0 = `step(V(TRIM0, VSS) - 0.5 * rail, logic_width);
        bit1 = `step(V(TRIM1, VSS) - 0.5 * rail, logic_width);
        bit2 = `step(V(TRIM2, VSS) - 0.5 * rail, logic_width);

        // divider ratio of the code, one bit at a time
        good01 = `mix(good0, good1, bit0);
        good23 = `mix(good2, good3, bit0);
        good45 = `mix(good4, good5, bit0);
        good67 = `mix(good6, good7, bit0);
        good03 = `mix(good01, good23, bit1);
        good47 = `mix(good45, good67, bit1);
        ratio_good = `mix(good03, good47, bit2);
        bad01 = `mix(bad0, bad1, bit0);
        bad23 = `mix(bad2, bad3, bit0);
        bad45 = `mix(bad4, bad5, bit0);
        bad67 = `mix(bad6, bad7, bit0);
        bad03 = `mix(bad01, bad23, bit1);
        bad47 = `mix(bad45, bad67, bit1);
        ratio_bad = `mix(bad03, bad47, bit2);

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
