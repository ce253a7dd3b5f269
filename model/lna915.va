// lna915 behavioural model: input stage, tank, multi-tanh Q cell, buffer and detector
//
// Every parameter is fitted at the corner being run, from runs of the transistors at the
// trimmed centre code (lna915/model.py). Conductances are per side, as the tank is described
// elsewhere in the design; the Q cell's differential current is half its per-side conductance
// times the tank's differential voltage at small signal.

`include "constants.vams"
`include "disciplines.vams"

module lna915_model(inp, inn, outp, outn, tp, tn, det, ten, pd, q4, q3, q2, q1, q0, vdd, vss);
    inout inp, inn, outp, outn, tp, tn, det, ten, pd, q4, q3, q2, q1, q0, vdd, vss;
    electrical inp, inn, outp, outn, tp, tn, det, ten, pd, q4, q3, q2, q1, q0, vdd, vss;
    electrical coil_p, coil_n, env;

    // input stage
    parameter real r_in = 50.0 from (0:inf);
    parameter real gm_in = 0.0147 from [0:inf);

    // tank, per side
    parameter real l_t = 3.0e-9 from (0:inf);
    parameter real r_t = 2.16 from [0:inf);
    parameter real c_t = 10.0e-12 from (0:inf);
    parameter real g_p = 0.5e-3 from [0:inf);

    // Q cell: small-signal negative conductance per side, base group and one term a code bit
    parameter real g_base = 1.0e-3 from [0:inf);
    parameter real g_bit0 = 0.3e-3 from [0:inf);
    parameter real g_bit1 = 0.6e-3 from [0:inf);
    parameter real g_bit2 = 1.2e-3 from [0:inf);
    parameter real g_bit3 = 2.4e-3 from [0:inf);
    parameter real g_bit4 = 4.8e-3 from [0:inf);

    // Q cell: shape of the two offset tanh terms, on the differential voltage
    parameter real v_scale = 0.5 from (0:inf);
    parameter real offset_ratio = 0.66 from [0:inf);

    // buffer, tank differential to output differential
    parameter real a_buf = 0.9 from [0:inf);
    parameter real r_out = 10.0 from (0:inf);

    // detector: peak of the tank's differential voltage against a threshold
    parameter real v_det = 0.04 from (0:inf);
    parameter real v_det_width = 2.0e-3 from (0:inf);
    parameter real tau_attack = 20.0e-9 from (0:inf);
    parameter real tau_decay = 400.0e-9 from (0:inf);
    parameter real c_env = 1.0e-12 from (0:inf);
    parameter real r_det = 200.0 from (0:inf);

    // detector's load on the tank while TEST enables it, per side
    parameter real g_det_on = 0.0;
    parameter real c_det_on = 0.0;

    // power-down: supply current, and the outputs' drop below the supply, with PD high
    parameter real i_off = 0.4e-6 from [0:inf);
    parameter real v_out_pd_drop = 0.0;

    // code inputs switch over 20 mV around half the supply
    parameter real v_logic_width = 0.02 from (0:inf);

    real supply, vd, b0, b1, b2, b3, b4, g_q, amplitude, norm, i_cell, rectified, enable, on;

    analog begin
        supply = V(vdd, vss);
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * supply) / v_logic_width));
        I(vdd, vss) <+ (1 - on) * i_off;

        // code bits
        b0 = 0.5 * (1 + tanh((V(q0, vss) - 0.5 * supply) / v_logic_width));
        b1 = 0.5 * (1 + tanh((V(q1, vss) - 0.5 * supply) / v_logic_width));
        b2 = 0.5 * (1 + tanh((V(q2, vss) - 0.5 * supply) / v_logic_width));
        b3 = 0.5 * (1 + tanh((V(q3, vss) - 0.5 * supply) / v_logic_width));
        b4 = 0.5 * (1 + tanh((V(q4, vss) - 0.5 * supply) / v_logic_width));
        g_q = on * (g_base + b0 * g_bit0 + b1 * g_bit1 + b2 * g_bit2 + b3 * g_bit3 + b4 * g_bit4);

        // input stage
        // The port sees r_in per side. The gate swing is about 20 dB below the tank's, so the
        // input pair is taken as linear and the Q cell carries the whole nonlinearity.
        I(inp, vss) <+ V(inp, vss) / r_in;
        I(inn, vss) <+ V(inn, vss) / r_in;
        I(tn, tp) <+ on * gm_in * V(inp, inn);

        // tank
        V(vdd, coil_p) <+ l_t * ddt(I(vdd, coil_p));
        V(vdd, coil_n) <+ l_t * ddt(I(vdd, coil_n));
        I(coil_p, tp) <+ V(coil_p, tp) / r_t;
        I(coil_n, tn) <+ V(coil_n, tn) / r_t;
        I(tp, vdd) <+ g_p * V(tp, vdd) + c_t * ddt(V(tp, vdd));
        I(tn, vdd) <+ g_p * V(tn, vdd) + c_t * ddt(V(tn, vdd));

        // detector's input pair, on in TEST
        enable = on * 0.5 * (1 + tanh((V(ten, vss) - 0.5 * supply) / v_logic_width));
        I(tp, vdd) <+ enable * g_det_on * V(tp, vdd) + ddt(enable * c_det_on * V(tp, vdd));
        I(tn, vdd) <+ enable * g_det_on * V(tn, vdd) + ddt(enable * c_det_on * V(tn, vdd));

        // Q cell
        // i(vd) = A [tanh(vd/v_scale - r) + tanh(vd/v_scale + r)], with A set so that the
        // slope at zero is g_q/2 (g_q per side).
        vd = V(tp, tn);
        norm = 1 - pow(tanh(offset_ratio), 2);
        amplitude = 0.25 * g_q * v_scale / norm;
        i_cell = amplitude * (tanh(vd / v_scale - offset_ratio) + tanh(vd / v_scale + offset_ratio));
        I(tn, tp) <+ i_cell;

        // buffer
        I(outp, vss) <+ (V(outp, vss) - on * 0.5 * a_buf * vd - (1 - on) * (supply - v_out_pd_drop)) / r_out;
        I(outn, vss) <+ (V(outn, vss) + on * 0.5 * a_buf * vd - (1 - on) * (supply - v_out_pd_drop)) / r_out;

        // detector
        rectified = max(abs(vd) - V(env, vss), 0.0);
        I(env, vss) <+ c_env * ddt(V(env, vss)) + c_env * V(env, vss) / tau_decay
                       - c_env * rectified / tau_attack;
        I(det, vss) <+ (V(det, vss) - enable * supply * 0.5
                        * (1 + tanh((V(env, vss) - v_det) / v_det_width))) / r_det;
    end
endmodule
