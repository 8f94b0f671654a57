// Kaptra channel from the charge at IN to the shaped pulse at OUT, continuous time.
`include "constants.vams"
`include "disciplines.vams"

module kaptra_channel(in, out, rst, tp0, tp1);
    inout in;
    output out;
    input rst, tp0, tp1;
    electrical in, out, rst, tp0, tp1;
    electrical sense, pa, shin, diff, rc1, rc2, lag;

    // INPUT AND CHARGE AMPLIFIER
    parameter real cdet = 350e-15 from [0:inf);      // detector
    parameter real cpad = 170e-15 from [0:inf);      // pad and bond
    parameter real cin = 400e-15 from [0:inf);       // preamplifier input
    parameter real cf = 50e-15 from (0:inf);         // charge gain 1/cf
    parameter real gin = 1 from (0:inf);             // virtual ground at IN, A/V
    parameter real vreset = 2.0;                     // IN and PA_OUT in reset
    parameter real rreset = 1e6 from (0:inf);        // reset switch, closed
    parameter real rhold = 1e12 from (0:inf);        // noiseless DC path across cf with the reset open
    parameter real vlogic = 1.2 from (0:inf);        // RST, TP0 and TP1 high level

    // NOISE
    parameter real en_white = 0 from [0:inf);        // series, V/sqrt(Hz)
    parameter real en_flicker = 0 from [0:inf);      // series, V^2/Hz at 1 Hz
    parameter real flicker_exponent = 1.0 from (0:3);
    parameter real in_parallel = 0 from [0:inf);     // parallel at IN, A/sqrt(Hz)

    // SHAPER PER SETTING, TP1 TP0 = 00 TO 11 FOR 2 TO 8 US
    parameter real gain_0 = 65, gain_1 = 65, gain_2 = 65, gain_3 = 65;
    parameter real tau1_0 = 1e-6, tau1_1 = 2e-6, tau1_2 = 3e-6, tau1_3 = 4e-6;   // CR
    parameter real tau2_0 = 1e-6, tau2_1 = 2e-6, tau2_2 = 3e-6, tau2_3 = 4e-6;   // first RC
    parameter real tau3_0 = 1e-6, tau3_1 = 2e-6, tau3_2 = 3e-6, tau3_3 = 4e-6;   // second RC
    parameter real delay_0 = 30e-9, delay_1 = 30e-9, delay_2 = 30e-9, delay_3 = 30e-9;  // amplifiers' lag
    parameter real en_shaper_0 = 0, en_shaper_1 = 0, en_shaper_2 = 0, en_shaper_3 = 0;  // V/sqrt(Hz) at PA_OUT

    // OUTPUT
    parameter real baseline = 0.9;
    parameter real poly2 = 0, poly3 = 0;             // OUT - baseline = y + poly2 y^2 + poly3 y^3

    real charge_current, closed, y;
    real gain, tau1, tau2, tau3, delay, en_shaper;
    real bit0, bit1;

    analog begin
        // SETTING
        bit0 = V(tp0) > vlogic / 2 ? 1 : 0;
        bit1 = V(tp1) > vlogic / 2 ? 1 : 0;
        if (bit1 == 0 && bit0 == 0) begin
            gain = gain_0; tau1 = tau1_0; tau2 = tau2_0; tau3 = tau3_0; delay = delay_0; en_shaper = en_shaper_0;
        end else if (bit1 == 0) begin
            gain = gain_1; tau1 = tau1_1; tau2 = tau2_1; tau3 = tau3_1; delay = delay_1; en_shaper = en_shaper_1;
        end else if (bit0 == 0) begin
            gain = gain_2; tau1 = tau1_2; tau2 = tau2_2; tau3 = tau3_2; delay = delay_2; en_shaper = en_shaper_2;
        end else begin
            gain = gain_3; tau1 = tau1_3; tau2 = tau2_3; tau3 = tau3_3; delay = delay_3; en_shaper = en_shaper_3;
        end

        // INPUT
        // IN is a virtual ground at vreset, through gin. The amplifier supplies the charge current
        // taken from IN, parallel noise included. SENSE is vreset plus the series noise en.
        I(sense) <+ V(sense) - vreset;
        I(sense) <+ white_noise(en_white * en_white, "series_white");
        I(sense) <+ flicker_noise(en_flicker, flicker_exponent, "series_flicker");
        I(in) <+ gin * (V(in) - V(sense));
        I(in) <+ white_noise(in_parallel * in_parallel, "parallel");
        charge_current = gin * (V(sense) - V(in));

        // CHARGE AMPLIFIER
        // Cf carries the charge current and the series noise across Cin + Cdet + Cpad + Cf.
        // The switch closes smoothly, because a clipped ramp puts its corner at the RST high level.
        closed = 0.5 * (1 + tanh((V(rst) - vlogic / 2) / (0.05 * vlogic)));
        I(pa) <+ ddt(cf * V(pa) - (cdet + cpad + cin + cf) * V(sense)) - charge_current;
        I(pa) <+ (V(pa) - vreset) * (1 / rhold + closed / rreset);

        // SHAPER NOISE
        // Internal nodes carry volts, each set by its own equation at 1 A/V.
        I(shin) <+ V(shin) - V(pa);
        I(shin) <+ white_noise(en_shaper * en_shaper, "shaper");

        // CR-RC2 AND AMPLIFIERS' LAG
        // G s tau1 / ((1 + s tau1) (1 + s tau2) (1 + s tau3) (1 + s delay)), baseline removed
        I(diff) <+ V(diff) + ddt(tau1 * (V(diff) - gain * V(shin)));
        I(rc1) <+ V(rc1) - V(diff) + ddt(tau2 * V(rc1));
        I(rc2) <+ V(rc2) - V(rc1) + ddt(tau3 * V(rc2));
        I(lag) <+ V(lag) - V(rc2) + ddt(delay * V(lag));

        // NONLINEARITY AND BASELINE
        y = V(lag);
        V(out) <+ baseline + y + poly2 * y * y + poly3 * y * y * y;
    end
endmodule
