// mudqvco behavioural model

`include "disciplines.vams"

module mudqvco(vdd, vss, iref, vtune, out_i0_p, out_i0_n, out_i1_p, out_i1_n,
               out_q0_p, out_q0_n, out_q1_p, out_q1_n);
    inout vdd, vss, iref, vtune;
    inout out_i0_p, out_i0_n, out_i1_p, out_i1_n, out_q0_p, out_q0_n, out_q1_p, out_q1_n;
    electrical vdd, vss, iref, vtune;
    electrical out_i0_p, out_i0_n, out_i1_p, out_i1_n, out_q0_p, out_q0_n, out_q1_p, out_q1_n;

    // Loop voltages across the windings of each oscillator, and their currents in mA
    electrical tank_i, tank_q, winding_i, winding_q;

    // Windings, both halves of one transformer in series
    parameter real l = 3.2e-9 from (0:inf);
    parameter real r = 13.4 from [0:inf);

    // Core capacitance at the winding port against the tuning capacitors' own voltage
    // Each gate bias level gives the tuning capacitors a step of its own.
    parameter real c_fixed = 109e-15 from (0:inf);
    parameter real c_slope = 0 from (-inf:inf);
    parameter real c_step1 = 12e-15 from (0:inf);
    parameter real v_step1 = 0.52 from (-inf:inf);
    parameter real w_step1 = 0.07 from (0:inf);
    parameter real c_step2 = 11e-15 from (0:inf);
    parameter real v_step2 = 0.76 from (-inf:inf);
    parameter real w_step2 = 0.07 from (0:inf);
    parameter real c_step3 = 16e-15 from (0:inf);
    parameter real v_step3 = 0.99 from (-inf:inf);
    parameter real w_step3 = 0.1 from (0:inf);

    // Tuning capacitor swing per volt of loop swing, gate and drain side
    parameter real swing_gate = 0.18 from [0:inf);
    parameter real swing_drain = 0.25 from [0:inf);
    parameter real share_gate = 0.35 from [0:1];

    // Core conductance and limiting
    parameter real g_low = -0.35e-3 from (-inf:inf);
    parameter real g_high = -0.35e-3 from (-inf:inf);
    parameter real g3 = 0.15e-3 from [0:inf);

    // Ring coupling from Q into I, conductance and capacitance
    parameter real gc_low = 0.2e-3 from (-inf:inf);
    parameter real gc_high = 0.2e-3 from (-inf:inf);
    parameter real cc_low = -5.7e-15 from (-inf:inf);
    parameter real cc_high = -5.7e-15 from (-inf:inf);

    // Q tank and link mismatch, relative
    parameter real mismatch_c = 0 from (-0.5:0.5);
    parameter real mismatch_l = 0 from (-0.5:0.5);
    parameter real mismatch_link = 0 from (-0.5:0.5);

    // Buffers, supply and reference
    parameter real out_cm = 0.9 from (-inf:inf);
    parameter real out_gain = 0.5 from [0:inf);
    parameter real out_swing = 0.3 from (0:inf);
    parameter real out_r = 10 from (0:inf);
    parameter real idd = 13e-3 from [0:inf);
    parameter real r_iref = 5e3 from (0:inf);

    // Start-up kicks, Gaussian current pulses into each tank
    // A Q pulse a quarter period ahead of the I pulse starts the reverse rotation.
    parameter real kick = 10e-6 from [0:inf);
    parameter real kick_q = 0 from [0:inf);
    parameter real kick_at = 100e-12 from [0:inf);
    parameter real kick_q_delay = 0 from (-inf:inf);
    parameter real kick_time = 10e-12 from (0:inf);

    real vt, fraction, c_i, c_q, g, gc, cc, drive_i, drive_q;

    // Filled fraction of one tuning step at the capacitors' own voltage
    analog function real filled;
        input x, centre, width;
        real x, centre, width;
        begin
            filled = 0.5 * (1 + tanh((x - centre) / width));
        end
    endfunction

    // Filled fraction of one step in one oscillator, both halves and both sides swinging
    analog function real swung;
        input x, u, gate, drain, share, centre, width;
        real x, u, gate, drain, share, centre, width;
        begin
            swung = share * 0.5 * (filled(x - gate * u, centre, width) + filled(x + gate * u, centre, width))
                  + (1 - share) * 0.5 * (filled(x - drain * u, centre, width) + filled(x + drain * u, centre, width));
        end
    endfunction

    analog begin
        vt = V(vtune, vss);

        // Conductance and link against the filled fraction of the whole step, small signal
        fraction = (c_step1 * filled(vt, v_step1, w_step1) + c_step2 * filled(vt, v_step2, w_step2)
                    + c_step3 * filled(vt, v_step3, w_step3)) / (c_step1 + c_step2 + c_step3);
        g = g_low + (g_high - g_low) * fraction;
        gc = gc_low + (gc_high - gc_low) * fraction;
        cc = cc_low + (cc_high - cc_low) * fraction;

        // Tank capacitance, large signal
        c_i = c_fixed + c_slope * vt
            + c_step1 * swung(vt, V(tank_i, vss), swing_gate, swing_drain, share_gate, v_step1, w_step1)
            + c_step2 * swung(vt, V(tank_i, vss), swing_gate, swing_drain, share_gate, v_step2, w_step2)
            + c_step3 * swung(vt, V(tank_i, vss), swing_gate, swing_drain, share_gate, v_step3, w_step3);
        c_q = (1 + mismatch_c) * (c_fixed + c_slope * vt
            + c_step1 * swung(vt, V(tank_q, vss), swing_gate, swing_drain, share_gate, v_step1, w_step1)
            + c_step2 * swung(vt, V(tank_q, vss), swing_gate, swing_drain, share_gate, v_step2, w_step2)
            + c_step3 * swung(vt, V(tank_q, vss), swing_gate, swing_drain, share_gate, v_step3, w_step3));

        // I oscillator: tank, core, winding and the link from Q
        I(tank_i, vss) <+ c_i * ddt(V(tank_i, vss)) + g * V(tank_i, vss) + g3 * pow(V(tank_i, vss), 3);
        I(tank_i, vss) <+ 1e-3 * V(winding_i, vss);
        I(tank_i, vss) <+ (1 + mismatch_link) * (gc * V(tank_q, vss) + cc * ddt(V(tank_q, vss)));
        I(tank_i, vss) <+ -kick * exp(-pow(($abstime - kick_at) / kick_time, 2));
        I(winding_i, vss) <+ 1e-3 * (l * 1e-3 * ddt(V(winding_i, vss)) + r * 1e-3 * V(winding_i, vss) - V(tank_i, vss));

        // Q oscillator, whose link from I is inverted in the ring
        I(tank_q, vss) <+ c_q * ddt(V(tank_q, vss)) + g * V(tank_q, vss) + g3 * pow(V(tank_q, vss), 3);
        I(tank_q, vss) <+ 1e-3 * V(winding_q, vss);
        I(tank_q, vss) <+ -(gc * V(tank_i, vss) + cc * ddt(V(tank_i, vss)));
        I(tank_q, vss) <+ -kick_q * exp(-pow(($abstime - kick_at - kick_q_delay) / kick_time, 2));
        I(winding_q, vss) <+ 1e-3 * ((1 + mismatch_l) * l * 1e-3 * ddt(V(winding_q, vss))
                                     + r * 1e-3 * V(winding_q, vss) - V(tank_q, vss));

        // Buffers, limiting
        drive_i = 0.5 * out_swing * tanh(out_gain * V(tank_i, vss) / out_swing);
        drive_q = 0.5 * out_swing * tanh(out_gain * V(tank_q, vss) / out_swing);
        I(out_i0_p, vss) <+ (V(out_i0_p, vss) - out_cm - drive_i) / out_r;
        I(out_i0_n, vss) <+ (V(out_i0_n, vss) - out_cm + drive_i) / out_r;
        I(out_i1_p, vss) <+ (V(out_i1_p, vss) - out_cm - drive_i) / out_r;
        I(out_i1_n, vss) <+ (V(out_i1_n, vss) - out_cm + drive_i) / out_r;
        I(out_q0_p, vss) <+ (V(out_q0_p, vss) - out_cm - drive_q) / out_r;
        I(out_q0_n, vss) <+ (V(out_q0_n, vss) - out_cm + drive_q) / out_r;
        I(out_q1_p, vss) <+ (V(out_q1_p, vss) - out_cm - drive_q) / out_r;
        I(out_q1_n, vss) <+ (V(out_q1_n, vss) - out_cm + drive_q) / out_r;

        // Supply and reference loads
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
