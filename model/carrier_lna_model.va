// Behavioural model of the calibrated carrier-lna at 5 GHz, between rfin and rfout, on the IP's vss.

`include "disciplines.vams"
`include "constants.vams"

module carrier_lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical cn, g, gi, s, d, tn, ol;
    electrical nn, xn, xv;  // currents held as voltages, on the simulator's ground
    branch (s, vss) coil_s;
    branch (d, vss) coil_d;

    // INPUT: Cdc into the gate, Rg and Cgs of M1, Ls under the source
    parameter real c_in   = 0    from [0:inf);  // shunt at rfin
    parameter real g_in   = 0    from [0:inf);  // the ESD diodes' loss at rfin
    parameter real c_dc   = 2p   from (0:inf);
    parameter real r_dc   = 0.1  from (0:inf);
    parameter real c_g    = 0    from [0:inf);  // shunt at the gate
    parameter real g_g    = 0    from [0:inf);  // the gate clamp's loss
    parameter real r_b    = 25k  from (0:inf);  // gate bias feed, to the AC ground of the mirror
    parameter real r_g    = 5    from (0:inf);
    parameter real c_gs   = 150f from (0:inf);
    parameter real c_gb   = 0    from [0:inf);  // gate to substrate: ring, routing, overlap
    parameter real l_s    = 0.7n from (0:inf);
    parameter real r_ls   = 1.8  from (0:inf);
    parameter real c_s    = 0    from [0:inf);  // shunt at the source

    // TRANSCONDUCTANCE AND CHANNEL NOISE
    parameter real gm     = 30m  from (0:inf);
    parameter real tau    = 0    from [0:inf);  // channel delay: gm lags vgs by atan(w tau)
    parameter real gmb    = 0    from [0:inf);
    parameter real c_gd   = 0    from [0:inf);
    parameter real gamma  = 1    from [0:inf);

    // LARGE SIGNAL
    // M1's current against its gate voltage, fitted to the core's DC sweep:
    // I = i_spec f^2 / (1 + theta f^2), f = 2 n phi_t ln(1 + exp((v - v_t) / (2 n phi_t)))
    parameter real i_spec = 0.1  from (0:inf);
    parameter real v_t    = 0.45 from (-inf:inf);
    parameter real n_sub  = 1.5  from (0:inf);
    parameter real theta  = 0    from [0:inf);
    parameter real v_gs0  = 0.68 from (-inf:inf);  // M1's bias
    parameter real gm_dc  = 30m  from (0:inf);     // slope of the fitted law at v_gs0
    // the core's current against its drain voltage below the knee, 1 - exp(-(v - v_0) / v_k),
    // with v_k growing as (i / i_bias)^k_slope
    parameter real v_d0    = 1.17 from (0:inf);    // drain bias
    parameter real v_k     = 0.1  from (0:inf);
    parameter real k_slope = 0    from [0:1];
    parameter real v_0     = 0    from [0:inf);   // where the drain's current crosses zero
    // M1's source swings on Ls at 5 GHz and its drain x falls as the cascodes carry more
    // current, so its current also follows its source voltage, fitted to DC sweeps of the
    // core against the source at fixed gate-source voltages:
    // I = I(v_gs - eta v_s) T(v_x - v_s) / T(v_x), T(v) = 1 - exp(-(v - v_01) / v_k1),
    // v_x = x_b - k_x (sqrt(i) - sqrt(i_bias)), the cascodes' VGS against their current
    parameter real eta     = 0    from [0:1];
    parameter real v_k1    = 1m   from (0:inf);
    parameter real v_01    = 0    from (-inf:inf);
    parameter real k_x     = 0    from [0:inf);    // V/sqrt(A)
    parameter real x_b     = 0.4  from (0:inf);    // x at the bias
    parameter real gmb_law = 0    from (-inf:inf); // the law's own slope against v_s, kept out of gmb

    // CASCODE AND GAIN STEP
    // M1's signal current reaches the drain through the cascode node's pole tau_x, scaled
    // by steer (about 1 in high gain, a quarter in low gain, where M3 takes the rest to the
    // AC ground). x's own voltage follows M1's current through tau_v, the same in both modes.
    // i_c2 is the cascodes' own drain noise (A^2/Hz).
    parameter real steer  = 1    from (0:inf);
    parameter real tau_x  = 0    from [0:inf);
    parameter real tau_v  = 0    from [0:inf);
    parameter real i_c2   = 0    from [0:inf);

    // DRAIN TANK AND TAP
    parameter real c_d    = 0    from [0:inf);  // shunt at the drain
    parameter real g_d    = 0    from [0:inf);
    parameter real l_d    = 2.4n from (0:inf);
    parameter real r_ld   = 6    from (0:inf);
    parameter real r_dq   = 2.4k from (0:inf);
    parameter real c_1    = 300f from (0:inf);
    parameter real r_c1   = 0.1  from (0:inf);
    parameter real c_2    = 500f from (0:inf);  // tap to ground, with its own loss r_c2
    parameter real r_c2   = 0.1  from (0:inf);
    parameter real c_out  = 0    from [0:inf);  // shunt at rfout
    parameter real r_out  = 2k   from (0:inf);

    real four_kt, v_gs, v_ch, i_bias, i_sat, v_x, t_x, t_b, i_ch, v_knee, clamp, i_m1;

    analog function real softplus;
        input x;
        real x;
        begin
            // ln(1 + exp(x)) without overflow
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real channel;
        input v, i_spec, v_t, n_sub, theta, phi_t;
        real v, i_spec, v_t, n_sub, theta, phi_t, f;
        begin
            f = 2 * n_sub * phi_t * softplus((v - v_t) / (2 * n_sub * phi_t));
            channel = i_spec * f * f / (1 + theta * f * f);
        end
    endfunction

    analog begin
        four_kt = 4 * `P_K * $temperature;

        // input network
        I(rfin, vss) <+ c_in * ddt(V(rfin, vss)) + g_in * V(rfin, vss);
        I(rfin, vss) <+ white_noise(four_kt * g_in, "gin");
        I(rfin, cn) <+ V(rfin, cn) / r_dc;
        I(cn, g) <+ c_dc * ddt(V(cn, g));
        I(g, vss) <+ c_g * ddt(V(g, vss)) + g_g * V(g, vss) + V(g, vss) / r_b;
        I(g, vss) <+ white_noise(four_kt / r_b, "rb");
        I(g, vss) <+ white_noise(four_kt * g_g, "gg");
        I(g, gi) <+ V(g, gi) / r_g;
        I(g, gi) <+ white_noise(four_kt / r_g, "rg");
        I(gi, s) <+ c_gs * ddt(V(gi, s));
        I(gi, vss) <+ c_gb * ddt(V(gi, vss));
        I(s, vss) <+ c_s * ddt(V(s, vss));
        V(coil_s) <+ l_s * ddt(I(coil_s)) + r_ls * I(coil_s);
        V(coil_s) <+ white_noise(four_kt * r_ls, "rls");

        // drain current
        // The DC law sets the shape, and its swing about the bias is scaled by gm over
        // the law's own slope, so the small signal keeps the 5 GHz gm. x follows the current
        // after its own pole (xv). The clamp scales the whole current once the
        // drain nears its knee, and the bias current is taken out again, since the model
        // carries signals only. The law's current is held in a variable of its own: with the
        // call inside i_ch's expression, OpenVAF left tau_x's ddt out of xn's contribution.
        I(gi, d) <+ c_gd * ddt(V(gi, d));
        v_gs = V(gi, s);
        v_ch = v_gs - tau * ddt(v_gs);
        i_bias = channel(v_gs0, i_spec, v_t, n_sub, theta, $vt);
        i_sat = channel(v_gs0 + v_ch - eta * V(s, vss), i_spec, v_t, n_sub, theta, $vt);
        v_x = x_b - k_x * (sqrt(max(i_bias + V(xv), 1e-6)) - sqrt(i_bias));
        t_x = 1 - limexp(-max(v_x - V(s, vss) - v_01, 1e-4) / v_k1);
        t_b = 1 - limexp(-max(v_x - v_01, 1e-4) / v_k1);
        i_ch = i_bias + gm / gm_dc * (i_sat * t_x / t_b - i_bias);
        v_knee = v_k * pow(max(i_ch / i_bias, 0.05), k_slope);
        clamp = (1 - limexp(-(v_d0 - v_0 + V(d, vss)) / v_knee)) / (1 - exp(-(v_d0 - v_0) / v_k));
        i_m1 = i_ch * clamp - i_bias - (gmb - gmb_law) * V(s, vss) + V(nn);
        I(nn) <+ V(nn);
        I(nn) <+ white_noise(four_kt * gamma * gm, "channel");

        // M1's current leaves the source whole; the drain takes steer of it after the
        // cascode node's pole, and the rest returns to vss
        I(xn) <+ V(xn) + tau_x * ddt(V(xn)) - i_m1;
        I(xv) <+ V(xv) + tau_v * ddt(V(xv)) - i_m1;
        I(d, s) <+ steer * V(xn);
        I(s, vss) <+ -(i_m1 - steer * V(xn));
        I(d, vss) <+ white_noise(i_c2, "cascode");

        // drain tank, to vss through the supply's decoupling
        I(d, vss) <+ c_d * ddt(V(d, vss)) + g_d * V(d, vss);
        I(d, vss) <+ white_noise(four_kt * g_d, "gd");
        V(coil_d) <+ l_d * ddt(I(coil_d)) + r_ld * I(coil_d);
        V(coil_d) <+ white_noise(four_kt * r_ld, "rld");
        I(d, vss) <+ V(d, vss) / r_dq;
        I(d, vss) <+ white_noise(four_kt / r_dq, "rdq");

        // tapped-capacitor output
        I(d, tn) <+ V(d, tn) / r_c1;
        I(tn, rfout) <+ c_1 * ddt(V(tn, rfout));
        I(rfout, ol) <+ c_2 * ddt(V(rfout, ol));
        I(ol, vss) <+ V(ol, vss) / r_c2;
        I(rfout, vss) <+ c_out * ddt(V(rfout, vss)) + V(rfout, vss) / r_out;
        I(rfout, vss) <+ white_noise(four_kt / r_out, "rout");
    end
endmodule
