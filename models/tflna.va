// ============================================================================
// tflna.va  behavioural model of the tunable filtering LNA
// ============================================================================
// Every node is the AC part of its circuit node: the tank and the outputs
// sit at 0 V here where the circuit has them near vdd. Stage and tank values
// are small-signal admittances at the tank frequency, given per side.

`include "constants.vams"
`include "disciplines.vams"

module tflna(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical tp, tn, mp, mn, coil_p, coil_n;

    // ---------------------------------------------------------------- codes
    (*type="instance"*) parameter integer ccode = 8 from [0:15];
    (*type="instance"*) parameter integer qcode = 8 from [0:15];
    (*type="instance"*) parameter integer test  = 0 from [0:1];

    // ---------------------------------------------------------------- coil, a side
    parameter real coil_inductance = 2.0e-9 from (0:inf);
    parameter real coil_series     = 0.70   from (0:inf);
    parameter real coil_shunt      = 633    from (0:inf);

    // ---------------------------------------------------------------- tank, differential
    // Wiring, pad capacitor and the bank with every bit off, then what each
    // bit adds when on.
    parameter real tank_c    = 1.2e-12 from [0:inf);
    parameter real tank_g    = 0.0;
    parameter real bit0_c    = 0.14e-12;
    parameter real bit1_c    = 0.29e-12;
    parameter real bit2_c    = 0.58e-12;
    parameter real bit3_c    = 1.16e-12;
    parameter real bit0_g    = 0.0;
    parameter real bit1_g    = 0.0;
    parameter real bit2_g    = 0.0;
    parameter real bit3_g    = 0.0;

    // ---------------------------------------------------------------- pair current, a side
    parameter real pair_fixed      = 150e-6 from [0:inf);
    parameter real pair_qstep      = 10e-6;
    parameter real pair_cstep      = 15e-6;
    parameter real pair_test       = 900e-6 from [0:inf);
    parameter real pair_test_cstep = 80e-6;

    // ---------------------------------------------------------------- pair, differential
    // The negative conductance is a share of the pair's gm, I/Vt, and
    // compresses with the differential swing as a tanh. pair_g holds the
    // base feeds' loss. Test mode has its own feed, so its own values, and
    // there the line's offset test_g is compressed with the rest.
    parameter real pair_share      = 0.1    from [0:inf);
    parameter real pair_g          = 0.0;
    parameter real pair_c          = 0.0;
    parameter real pair_c_slope    = 0.0;
    parameter real pair_swing      = 0.3    from (0:inf);
    parameter real test_share      = 0.1    from [0:inf);
    parameter real test_g          = 0.0;
    parameter real test_c          = 0.0;
    parameter real test_c_slope    = 0.0;
    parameter real test_c_swing    = 0.0;
    parameter real test_swing      = 0.3    from (0:inf);

    // ---------------------------------------------------------------- limiter, a side
    // Exponential in half the differential swing; its idle current steps
    // with ccode bits 2 and 3. The model has no common-mode network, and a
    // drive from each node's own voltage let the common-mode second harmonic
    // pull the test frequency up by about 0.7 %.
    parameter real limit_current   = 10e-6  from [0:inf);
    parameter real limit_bit2      = 0.0;
    parameter real limit_bit3      = 0.0;
    parameter real limit_swing     = 0.03   from (0:inf);

    // ---------------------------------------------------------------- start-up
    // The model is exactly balanced, so test mode puts a small charge on tp
    // at time zero to start the oscillation.
    parameter real start_charge    = 1e-15;
    parameter real start_time      = 10e-12 from (0:inf);

    // ---------------------------------------------------------------- lna_in, a side
    // Two-port from the pad to the tank: pad admittance, RC feedback,
    // transconductance with its third-order term, tank admittance.
    parameter real in_pad_g        = 1e-3;
    parameter real in_pad_c        = 0.0;
    parameter real in_feedback_g   = -1e-3;
    parameter real in_feedback_c   = 0.0;
    parameter real in_gm           = 25e-3;
    parameter real in_gm_c         = 0.0;
    parameter real in_gm3          = 0.0;
    parameter real in_tank_g       = 1e-3;
    parameter real in_tank_c       = 0.0;
    parameter real in_pad_g_test   = 1e-3;
    parameter real in_pad_c_test   = 0.0;
    parameter real in_tank_g_test  = 0.0;
    parameter real in_tank_c_test  = 0.0;

    // ---------------------------------------------------------------- lna_out, a side
    // The tap divides the tank swing into the bases. Each side's base drives
    // the opposite output.
    parameter real out_tank_g      = 0.0;
    parameter real out_tank_c      = 0.0;
    parameter real out_reverse_g   = 0.0;
    parameter real out_reverse_c   = 0.0;
    parameter real out_tap         = 0.7    from (0:inf);
    parameter real out_gm          = 40e-3;
    parameter real out_gm_c        = 0.0;
    parameter real out_gm3         = 0.0;
    parameter real out_load        = 50     from (0:inf);
    parameter real out_load_c      = 0.0;

    real bank_c, bank_g, pair_current, pair_neg, pair_cap, swing, cap_swing;
    real limit_idle, v_tank, base_p, base_n, vt;
    integer b0, b1, b2, b3;

    analog begin
        vt = $vt;

        // ------------------------------------------------------------ codes
        b0 = ccode % 2;
        b1 = (ccode / 2) % 2;
        b2 = (ccode / 4) % 2;
        b3 = (ccode / 8) % 2;
        bank_c = tank_c + b0 * bit0_c + b1 * bit1_c + b2 * bit2_c + b3 * bit3_c;
        bank_g = tank_g + b0 * bit0_g + b1 * bit1_g + b2 * bit2_g + b3 * bit3_g;

        // ------------------------------------------------------------ pair current
        if (test) begin
            pair_current = pair_test + pair_test_cstep * ccode;
            pair_neg  = test_share * pair_current / vt - test_g;
            pair_cap  = test_c + test_c_slope * pair_current;
            swing     = test_swing;
            cap_swing = test_c_swing;
        end else begin
            pair_current = pair_fixed + pair_qstep * qcode + pair_cstep * ccode;
            pair_neg  = pair_share * pair_current / vt;
            pair_cap  = pair_c + pair_c_slope * pair_current;
            swing     = pair_swing;
            cap_swing = 0.0;
        end

        // ------------------------------------------------------------ coils
        // Each coil's current is the voltage of its own node, 1 V per A.
        // ngspice took femtosecond steps with the flux of a branch current.
        I(tp, mp) <+ V(coil_p);
        I(tn, mn) <+ V(coil_n);
        I(coil_p) <+ coil_inductance * ddt(V(coil_p)) - V(tp, mp);
        I(coil_n) <+ coil_inductance * ddt(V(coil_n)) - V(tn, mn);
        I(mp) <+ V(mp) / coil_series;
        I(mn) <+ V(mn) / coil_series;
        I(tp) <+ V(tp) / coil_shunt;
        I(tn) <+ V(tn) / coil_shunt;

        // ------------------------------------------------------------ bank
        v_tank = V(tp, tn);
        I(tp, tn) <+ bank_g * v_tank + bank_c * ddt(v_tank);

        // ------------------------------------------------------------ pair
        I(tp, tn) <+ (test ? 0.0 : pair_g) * v_tank
                   - pair_neg * swing * tanh(v_tank / swing);
        I(tp, tn) <+ ddt(pair_cap * v_tank + cap_swing * pow(v_tank, 3) / 3);

        // ------------------------------------------------------------ limiter
        if (test) begin
            limit_idle = limit_current + b2 * limit_bit2 + b3 * limit_bit3;
            I(tp) <+ limit_idle * (limexp(0.5 * v_tank / limit_swing) - 1);
            I(tn) <+ limit_idle * (limexp(-0.5 * v_tank / limit_swing) - 1);
            I(tp) <+ -start_charge / start_time * exp(-$abstime / start_time);
        end

        // ------------------------------------------------------------ lna_in
        if (test) begin
            I(inp) <+ in_pad_g_test * V(inp) + in_pad_c_test * ddt(V(inp));
            I(inn) <+ in_pad_g_test * V(inn) + in_pad_c_test * ddt(V(inn));
            I(tp)  <+ in_tank_g_test * V(tp) + in_tank_c_test * ddt(V(tp));
            I(tn)  <+ in_tank_g_test * V(tn) + in_tank_c_test * ddt(V(tn));
        end else begin
            I(inp) <+ in_pad_g * V(inp) + in_pad_c * ddt(V(inp))
                    + in_feedback_g * V(tp) + in_feedback_c * ddt(V(tp));
            I(inn) <+ in_pad_g * V(inn) + in_pad_c * ddt(V(inn))
                    + in_feedback_g * V(tn) + in_feedback_c * ddt(V(tn));
            I(tp)  <+ in_gm * V(inp) + in_gm_c * ddt(V(inp)) + in_gm3 * pow(V(inp), 3)
                    + in_tank_g * V(tp) + in_tank_c * ddt(V(tp));
            I(tn)  <+ in_gm * V(inn) + in_gm_c * ddt(V(inn)) + in_gm3 * pow(V(inn), 3)
                    + in_tank_g * V(tn) + in_tank_c * ddt(V(tn));
        end

        // ------------------------------------------------------------ tap and lna_out
        base_p = out_tap * V(tp);
        base_n = out_tap * V(tn);
        I(tp)   <+ out_tank_g * V(tp) + out_tank_c * ddt(V(tp))
                 + out_reverse_g * V(outn) + out_reverse_c * ddt(V(outn));
        I(tn)   <+ out_tank_g * V(tn) + out_tank_c * ddt(V(tn))
                 + out_reverse_g * V(outp) + out_reverse_c * ddt(V(outp));
        I(outn) <+ out_gm * base_p + out_gm_c * ddt(base_p) + out_gm3 * pow(base_p, 3);
        I(outp) <+ out_gm * base_n + out_gm_c * ddt(base_n) + out_gm3 * pow(base_n, 3);

        // ------------------------------------------------------------ output loads
        I(outp) <+ V(outp) / out_load + out_load_c * ddt(V(outp));
        I(outn) <+ V(outn) / out_load + out_load_c * ddt(V(outn));
    end
endmodule
