// Transmit-leakage canceller, behavioural model at 2.44 GHz
// Parameters come from block runs; see canceller/model.py.

`include "disciplines.vams"
`include "constants.vams"

module canceller_va(tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0,
                    q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, vdd, vss);
    inout tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0;
    inout q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, vdd, vss;
    electrical tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0;
    electrical q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, vdd, vss;
    electrical gate_i, gate_q, lag_tap, lag_i, lag_q;

    // carrier and code pins
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real vth_scale = 0.02 from (0:inf);
    parameter real vdd_nominal = 1.8 from (0:inf);

    // tap admittance at the code corners (I, Q) = 00, 10, 01, 11
    parameter real gtap_00 = 3.5m;
    parameter real gtap_10 = 3.5m;
    parameter real gtap_01 = 3.5m;
    parameter real gtap_11 = 3.5m;
    parameter real ctap_00 = 0.1p;
    parameter real ctap_10 = 0.1p;
    parameter real ctap_01 = 0.1p;
    parameter real ctap_11 = 0.1p;

    // share of the gate-load move from code 0 to 63, at the table codes
    parameter real wi_4 = 0.0635;
    parameter real wi_8 = 0.127;
    parameter real wi_16 = 0.254;
    parameter real wi_32 = 0.508;
    parameter real wi_48 = 0.762;
    parameter real wq_4 = 0.0635;
    parameter real wq_8 = 0.127;
    parameter real wq_16 = 0.254;
    parameter real wq_32 = 0.508;
    parameter real wq_48 = 0.762;

    // tap to gate transfer at the code corners
    parameter real hi_re_00 = 0.1;
    parameter real hi_re_10 = 0.1;
    parameter real hi_re_01 = 0.1;
    parameter real hi_re_11 = 0.1;
    parameter real hi_im_00 = -0.1;
    parameter real hi_im_10 = -0.1;
    parameter real hi_im_01 = -0.1;
    parameter real hi_im_11 = -0.1;
    parameter real hq_re_00 = 0.1;
    parameter real hq_re_10 = 0.1;
    parameter real hq_re_01 = 0.1;
    parameter real hq_re_11 = 0.1;
    parameter real hq_im_00 = 0.1;
    parameter real hq_im_10 = 0.1;
    parameter real hq_im_01 = 0.1;
    parameter real hq_im_11 = 0.1;

    // transconductance, gate to differential output, against the code magnitude
    parameter real ti_re_0 = 0;
    parameter real ti_re_4 = 1.2m;
    parameter real ti_re_8 = 2.5m;
    parameter real ti_re_16 = 5m;
    parameter real ti_re_32 = 10m;
    parameter real ti_re_48 = 15m;
    parameter real ti_re_63 = 20m;
    parameter real ti_im_0 = 0;
    parameter real ti_im_4 = 0;
    parameter real ti_im_8 = 0;
    parameter real ti_im_16 = 0;
    parameter real ti_im_32 = 0;
    parameter real ti_im_48 = 0;
    parameter real ti_im_63 = 0;
    parameter real tq_re_0 = 0;
    parameter real tq_re_4 = 1.2m;
    parameter real tq_re_8 = 2.5m;
    parameter real tq_re_16 = 5m;
    parameter real tq_re_32 = 10m;
    parameter real tq_re_48 = 15m;
    parameter real tq_re_63 = 20m;
    parameter real tq_im_0 = 0;
    parameter real tq_im_4 = 0;
    parameter real tq_im_8 = 0;
    parameter real tq_im_16 = 0;
    parameter real tq_im_32 = 0;
    parameter real tq_im_48 = 0;
    parameter real tq_im_63 = 0;

    // negative weights: the code-dependent part turned by this ratio, about -1
    parameter real rhoi_re = -1;
    parameter real rhoi_im = 0;
    parameter real rhoq_re = -1;
    parameter real rhoq_im = 0;

    // compression knee of the tanh law at the gate
    parameter real kneei = 1 from (0:inf);
    parameter real kneeq = 1 from (0:inf);

    // DC tail current at full scale, output conductance and capacitance
    parameter real idci = 3m from [0:inf);
    parameter real idcq = 3m from [0:inf);
    parameter real gout = 0 from [0:inf);
    parameter real cout = 0;

    real omega, half, si, sq, xi, xq, vt, tau;
    real hi_re, hi_im, hq_re, hq_im, gt, ct, li, lq;
    real yi, yq, ai_re, ai_im, aq_re, aq_im, ti_re, ti_im, tq_re, tq_im;
    real idiff, idc, bi, bq;

    analog function real level;
        input v, half, scale;
        real v, half, scale;
        begin
            level = 0.5 * (1 + tanh((v - half) / (2 * scale)));
        end
    endfunction

    analog function real corners;
        input v00, v10, v01, v11, x, y;
        real v00, v10, v01, v11, x, y;
        begin
            corners = v00 * (1 - x) * (1 - y) + v10 * x * (1 - y) + v01 * (1 - x) * y + v11 * x * y;
        end
    endfunction

    analog function real code_table;
        input x, v0, v4, v8, v16, v32, v48, v63;
        real x, v0, v4, v8, v16, v32, v48, v63;
        real c;
        begin
            c = 63 * x;
            if (c < 4)
                code_table = v0 + (v4 - v0) * c / 4;
            else if (c < 8)
                code_table = v4 + (v8 - v4) * (c - 4) / 4;
            else if (c < 16)
                code_table = v8 + (v16 - v8) * (c - 8) / 8;
            else if (c < 32)
                code_table = v16 + (v32 - v16) * (c - 16) / 16;
            else if (c < 48)
                code_table = v32 + (v48 - v32) * (c - 32) / 16;
            else
                code_table = v48 + (v63 - v48) * (c - 48) / 15;
        end
    endfunction

    analog begin
        omega = 2 * `M_PI * f0;
        half = V(vdd, vss) / 2;

        // signed codes from the pins
        si = level(V(i_sign, vss), half, vth_scale);
        xi = (32 * level(V(i_mag5, vss), half, vth_scale) + 16 * level(V(i_mag4, vss), half, vth_scale)
            + 8 * level(V(i_mag3, vss), half, vth_scale) + 4 * level(V(i_mag2, vss), half, vth_scale)
            + 2 * level(V(i_mag1, vss), half, vth_scale) + level(V(i_mag0, vss), half, vth_scale)) / 63;
        sq = level(V(q_sign, vss), half, vth_scale);
        xq = (32 * level(V(q_mag5, vss), half, vth_scale) + 16 * level(V(q_mag4, vss), half, vth_scale)
            + 8 * level(V(q_mag3, vss), half, vth_scale) + 4 * level(V(q_mag2, vss), half, vth_scale)
            + 2 * level(V(q_mag1, vss), half, vth_scale) + level(V(q_mag0, vss), half, vth_scale)) / 63;

        // gate load of each axis, 0 at code 0 and 1 at 63
        li = code_table(xi, 0, wi_4, wi_8, wi_16, wi_32, wi_48, 1);
        lq = code_table(xq, 0, wq_4, wq_8, wq_16, wq_32, wq_48, 1);

        // Phase rotation at the carrier: each signal is split into itself and a copy lagged
        // by a first-order pole at the carrier, (1 - j) / 2 there, so a complex weight
        // re + j im is (re + im) times the signal less 2 im times the lagged copy. Every ddt() below acts on a charge with a constant
        // factor. OpenVAF turns a derivative times a code-dependent factor into an implicit
        // equation, and the tap charge written that way made a transient with the bench's
        // tank and leakage path fail at its first step.
        tau = 1 / omega;

        // tap admittance
        vt = V(tap, vss);
        I(lag_tap) <+ V(lag_tap) - vt + tau * ddt(V(lag_tap));
        gt = corners(gtap_00, gtap_10, gtap_01, gtap_11, li, lq);
        ct = corners(ctap_00, ctap_10, ctap_01, ctap_11, li, lq);
        I(tap, vss) <+ gt * vt + ddt(ct * vt);

        // gate voltages
        hi_re = corners(hi_re_00, hi_re_10, hi_re_01, hi_re_11, li, lq);
        hi_im = corners(hi_im_00, hi_im_10, hi_im_01, hi_im_11, li, lq);
        hq_re = corners(hq_re_00, hq_re_10, hq_re_01, hq_re_11, li, lq);
        hq_im = corners(hq_im_00, hq_im_10, hq_im_01, hq_im_11, li, lq);
        V(gate_i) <+ (hi_re + hi_im) * vt - 2 * hi_im * V(lag_tap);
        V(gate_q) <+ (hq_re + hq_im) * vt - 2 * hq_im * V(lag_tap);

        // compression
        yi = kneei * tanh(V(gate_i) / kneei);
        yq = kneeq * tanh(V(gate_q) / kneeq);

        // transconductance against the signed code: the code-dependent part above the
        // zero-code feedthrough, turned by rho when the sign pin is high
        ai_re = code_table(xi, ti_re_0, ti_re_4, ti_re_8, ti_re_16, ti_re_32, ti_re_48, ti_re_63) - ti_re_0;
        ai_im = code_table(xi, ti_im_0, ti_im_4, ti_im_8, ti_im_16, ti_im_32, ti_im_48, ti_im_63) - ti_im_0;
        aq_re = code_table(xq, tq_re_0, tq_re_4, tq_re_8, tq_re_16, tq_re_32, tq_re_48, tq_re_63) - tq_re_0;
        aq_im = code_table(xq, tq_im_0, tq_im_4, tq_im_8, tq_im_16, tq_im_32, tq_im_48, tq_im_63) - tq_im_0;
        ti_re = ti_re_0 + (1 - si) * ai_re + si * (rhoi_re * ai_re - rhoi_im * ai_im);
        ti_im = ti_im_0 + (1 - si) * ai_im + si * (rhoi_re * ai_im + rhoi_im * ai_re);
        tq_re = tq_re_0 + (1 - sq) * aq_re + sq * (rhoq_re * aq_re - rhoq_im * aq_im);
        tq_im = tq_im_0 + (1 - sq) * aq_im + sq * (rhoq_re * aq_im + rhoq_im * aq_re);

        I(lag_i) <+ V(lag_i) - yi + tau * ddt(V(lag_i));
        I(lag_q) <+ V(lag_q) - yq + tau * ddt(V(lag_q));
        idiff = (ti_re + ti_im) * yi - 2 * ti_im * V(lag_i) + (tq_re + tq_im) * yq - 2 * tq_im * V(lag_q);
        idc = idci * xi + idcq * xq;

        // outputs
        I(outp, vss) <+ idc / 2 + idiff / 2 + cout * ddt(V(outp, vss));
        I(outn, vss) <+ idc / 2 - idiff / 2 + cout * ddt(V(outn, vss));
        I(outp, vdd) <+ gout * V(outp, vdd);
        I(outn, vdd) <+ gout * V(outn, vdd);
    end
endmodule
