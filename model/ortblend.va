// Ortblend channel model

`include "constants.vams"
`include "disciplines.vams"

module ortblend_va(vdd, vss, iref, hp, hn, cp, cn, outp, outn,
                   fc0, fc1, fc2, fc3, gc0, gc1, gc2, gc3, gc4, gc5,
                   oc0, oc1, oc2, oc3, oc4, oc5, oc6, oc7, en);
    inout vdd, vss, iref, hp, hn, cp, cn, outp, outn;
    inout fc0, fc1, fc2, fc3, gc0, gc1, gc2, gc3, gc4, gc5;
    inout oc0, oc1, oc2, oc3, oc4, oc5, oc6, oc7, en;
    electrical vdd, vss, iref, hp, hn, cp, cn, outp, outn;
    electrical fc0, fc1, fc2, fc3, gc0, gc1, gc2, gc3, gc4, gc5;
    electrical oc0, oc1, oc2, oc3, oc4, oc5, oc6, oc7, en;

    // Internal states are volts on unit conductances to ground.
    electrical hall, hall_late, coil, coil_late, out_noise, out_state, out_slope;

    // Defaults are round figures of the typical corner, and characterise.py sets every one.

    // supply and pins
    parameter real idd = 0.69e-3 from [0:inf);
    parameter real iref_resistance = 83e3 from (0:inf);
    parameter real coil_bias_resistance = 250e3 from (0:inf);
    parameter real vcm = 1.0;
    parameter real out_common = 1.0;
    parameter real logic_width = 0.1 from (0:inf);
    parameter real off_resistance = 1e3 from (0:inf);

    // Hall stage: hall_gain (1 + s hall_zero_tau) / ((1 + s tau(fc)) (1 + s hall_late_tau))
    parameter real hall_gain = 2.0;
    parameter real hall_tau0 = 3.64e-6 from (0:inf);
    parameter real hall_tau_bit0 = 0.11e-6;
    parameter real hall_tau_bit1 = 0.22e-6;
    parameter real hall_tau_bit2 = 0.46e-6;
    parameter real hall_tau_bit3 = 0.92e-6;
    parameter real hall_zero_tau = 0;
    parameter real hall_late_tau = 10e-9 from [0:inf);
    parameter real hall_white = 1e-15 from [0:inf);
    parameter real hall_flicker = 0 from [0:inf);
    parameter real hall_flicker_exponent = 1 from (0:inf);

    // coil integrator: soft-limited input transconductor, loss conductance, capacitor
    parameter real coil_gm = 27.6e-6 from (0:inf);
    parameter real coil_limit = 20e-6 from (0:inf);
    parameter real coil_knee = 8 from [1:inf);
    parameter real coil_loss = 13.9e-6 from (0:inf);
    parameter real coil_cap = 63e-12 from (0:inf);
    parameter real coil_zero_tau = 0;
    parameter real coil_late_tau = 10e-9 from [0:inf);
    parameter real coil_white = 1e-15 from [0:inf);
    parameter real coil_flicker = 0 from [0:inf);
    parameter real coil_flicker_exponent = 1 from (0:inf);

    // output amplifier: (hall_weight vh + coil_weight(gc) vc) / (1 + b1 s + b2 s^2)
    parameter real out_hall_weight = 2.0;
    parameter real out_coil_weight0 = 0.88;
    parameter real out_coil_bit0 = 0.055;
    parameter real out_coil_bit1 = 0.11;
    parameter real out_coil_bit2 = 0.22;
    parameter real out_coil_bit3 = 0.44;
    parameter real out_coil_bit4 = 0.89;
    parameter real out_coil_bit5 = 1.78;
    parameter real out_b1_low = 50e-9 from [0:inf);
    parameter real out_b1_high = 80e-9 from [0:inf);
    parameter real out_b2_low = 1e-15 from [0:inf);
    parameter real out_b2_high = 2e-15 from [0:inf);
    parameter real out_white_low = 1e-14 from [0:inf);
    parameter real out_white_high = 2e-14 from [0:inf);
    parameter real out_flicker_low = 0 from [0:inf);
    parameter real out_flicker_high = 0 from [0:inf);
    parameter real out_flicker_exponent = 1 from (0:inf);

    // offset DAC: offset_step volts at the output for each step of the signed code
    parameter real offset_step = 0.98e-3;

    real half, f0, f1, f2, f3, g0, g1, g2, g3, g4, g5, code, share;
    real o0, o1, o2, o3, o4, o5, o6, o7, offset_code, on;
    real tau, drive, coil_weight, b1, b2, white, flicker;

    analog begin
        // code pins against vdd/2
        half = 0.5 * V(vdd, vss);
        f0 = 0.5 * (1 + tanh((V(fc0, vss) - half) / logic_width));
        f1 = 0.5 * (1 + tanh((V(fc1, vss) - half) / logic_width));
        f2 = 0.5 * (1 + tanh((V(fc2, vss) - half) / logic_width));
        f3 = 0.5 * (1 + tanh((V(fc3, vss) - half) / logic_width));
        g0 = 0.5 * (1 + tanh((V(gc0, vss) - half) / logic_width));
        g1 = 0.5 * (1 + tanh((V(gc1, vss) - half) / logic_width));
        g2 = 0.5 * (1 + tanh((V(gc2, vss) - half) / logic_width));
        g3 = 0.5 * (1 + tanh((V(gc3, vss) - half) / logic_width));
        g4 = 0.5 * (1 + tanh((V(gc4, vss) - half) / logic_width));
        g5 = 0.5 * (1 + tanh((V(gc5, vss) - half) / logic_width));
        code = g0 + 2 * g1 + 4 * g2 + 8 * g3 + 16 * g4 + 32 * g5;
        share = code / 63;

        // offset code in sign and magnitude, and the enable
        o0 = 0.5 * (1 + tanh((V(oc0, vss) - half) / logic_width));
        o1 = 0.5 * (1 + tanh((V(oc1, vss) - half) / logic_width));
        o2 = 0.5 * (1 + tanh((V(oc2, vss) - half) / logic_width));
        o3 = 0.5 * (1 + tanh((V(oc3, vss) - half) / logic_width));
        o4 = 0.5 * (1 + tanh((V(oc4, vss) - half) / logic_width));
        o5 = 0.5 * (1 + tanh((V(oc5, vss) - half) / logic_width));
        o6 = 0.5 * (1 + tanh((V(oc6, vss) - half) / logic_width));
        o7 = 0.5 * (1 + tanh((V(oc7, vss) - half) / logic_width));
        offset_code = (1 - 2 * o7) * (o0 + 2 * o1 + 4 * o2 + 8 * o3 + 16 * o4 + 32 * o5 + 64 * o6);
        on = 0.5 * (1 + tanh((V(en, vss) - half) / logic_width));

        // capacitor bank law
        tau = hall_tau0 + f0 * hall_tau_bit0 + f1 * hall_tau_bit1 + f2 * hall_tau_bit2 + f3 * hall_tau_bit3;

        // Hall low-pass
        I(hall) <+ V(hall) - hall_gain * V(hp, hn) + tau * ddt(V(hall));
        I(hall) <+ white_noise(hall_white, "hall");
        I(hall) <+ flicker_noise(hall_flicker, hall_flicker_exponent, "hall");
        I(hall_late) <+ V(hall_late) - V(hall) - hall_zero_tau * ddt(V(hall)) + hall_late_tau * ddt(V(hall_late));

        // coil integrator
        // The floor under drive^2 keeps the derivative of the power finite at zero drive.
        drive = coil_gm * V(cp, cn) / coil_limit;
        drive = coil_limit * drive / pow(1 + pow(drive * drive + 1e-12, 0.5 * coil_knee), 1 / coil_knee);
        I(coil) <+ (coil_loss * V(coil) - drive + coil_cap * ddt(V(coil))) / coil_loss;
        I(coil) <+ white_noise(coil_white, "coil");
        I(coil) <+ flicker_noise(coil_flicker, coil_flicker_exponent, "coil");
        I(coil_late) <+ V(coil_late) - V(coil) - coil_zero_tau * ddt(V(coil)) + coil_late_tau * ddt(V(coil_late));

        // gain array law
        coil_weight = out_coil_weight0 + g0 * out_coil_bit0 + g1 * out_coil_bit1 + g2 * out_coil_bit2
                      + g3 * out_coil_bit3 + g4 * out_coil_bit4 + g5 * out_coil_bit5;

        // output amplifier noise, between its code-0 and code-63 runs
        white = out_white_low + share * (out_white_high - out_white_low);
        flicker = out_flicker_low + share * (out_flicker_high - out_flicker_low);
        I(out_noise) <+ V(out_noise);
        I(out_noise) <+ white_noise(white, "output");
        I(out_noise) <+ flicker_noise(flicker, out_flicker_exponent, "output");

        // Closed-loop poles as a second-order state, with the slope state scaled to volts per microsecond.
        b1 = out_b1_low + share * (out_b1_high - out_b1_low);
        b2 = out_b2_low + share * (out_b2_high - out_b2_low);
        I(out_state) <+ 1e-6 * ddt(V(out_state)) - V(out_slope);
        I(out_slope) <+ 1e6 * b2 * ddt(V(out_slope)) + 1e6 * b1 * V(out_slope) + V(out_state)
                        - out_hall_weight * V(hall_late) - coil_weight * V(coil_late) - V(out_noise)
                        - offset_step * offset_code;

        // outputs about the common mode
        // Each output is a source whose resistance goes from zero when enabled to off_resistance when
        // disabled, where it pulls the pin to vss.
        V(outp, vss) <+ on * (out_common + 0.5 * V(out_state)) + (1 - on) * off_resistance * I(outp, vss);
        V(outn, vss) <+ on * (out_common - 0.5 * V(out_state)) + (1 - on) * off_resistance * I(outn, vss);

        // supply and reference off when disabled, coil bias to vss
        I(vdd, vss) <+ on * idd;
        I(iref, vss) <+ on * V(iref, vss) / iref_resistance;
        I(cp, vss) <+ (V(cp, vss) - on * vcm) / coil_bias_resistance;
        I(cn, vss) <+ (V(cn, vss) - on * vcm) / coil_bias_resistance;
    end
endmodule
