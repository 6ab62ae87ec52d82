// Transmit-leakage canceller, behavioural model at 2.44 GHz
// Parameters come from block runs; see canceller/model.py.

`include "disciplines.vams"
`include "constants.vams"

module canceller_va(tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0,
                    q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, en, fine, vdd, vss);
    inout tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0;
    inout q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, en, fine, vdd, vss;
    electrical tap, outp, outn, i_sign, i_mag5, i_mag4, i_mag3, i_mag2, i_mag1, i_mag0;
    electrical q_sign, q_mag5, q_mag4, q_mag3, q_mag2, q_mag1, q_mag0, en, fine, vdd, vss;
    electrical gate_i, gate_q, lag_tap, lag_i, lag_q;

    // carrier and logic pins
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real vth_scale = 0.02 from (0:inf);
    parameter real vdd_nominal = 1.8 from (0:inf);

    // Every table below has a second copy, named with _fine, measured with the fine pin
    // high. A unit then gives a quarter of its current, which moves the gate load, the
    // transconductance, the sign ratio and the knee, not only the DC current.

    // tap admittance at the code corners (I, Q) = 00, 10, 01, 11
    parameter real gtap_00 = 3.5m, gtap_10 = 3.5m, gtap_01 = 3.5m, gtap_11 = 3.5m;
    parameter real ctap_00 = 0.1p, ctap_10 = 0.1p, ctap_01 = 0.1p, ctap_11 = 0.1p;
    parameter real gtap_00_fine = 3.5m, gtap_10_fine = 3.5m, gtap_01_fine = 3.5m, gtap_11_fine = 3.5m;
    parameter real ctap_00_fine = 0.1p, ctap_10_fine = 0.1p, ctap_01_fine = 0.1p, ctap_11_fine = 0.1p;

    // share of the gate-load move from code 0 to 63, at the table codes
    parameter real wi_4 = 0.0635, wi_8 = 0.127, wi_16 = 0.254, wi_32 = 0.508, wi_48 = 0.762;
    parameter real wq_4 = 0.0635, wq_8 = 0.127, wq_16 = 0.254, wq_32 = 0.508, wq_48 = 0.762;
    parameter real wi_4_fine = 0.0635, wi_8_fine = 0.127, wi_16_fine = 0.254, wi_32_fine = 0.508, wi_48_fine = 0.762;
    parameter real wq_4_fine = 0.0635, wq_8_fine = 0.127, wq_16_fine = 0.254, wq_32_fine = 0.508, wq_48_fine = 0.762;

    // tap to gate transfer at the code corners
    parameter real hi_re_00 = 0.1, hi_re_10 = 0.1, hi_re_01 = 0.1, hi_re_11 = 0.1;
    parameter real hi_im_00 = -0.1, hi_im_10 = -0.1, hi_im_01 = -0.1, hi_im_11 = -0.1;
    parameter real hq_re_00 = 0.1, hq_re_10 = 0.1, hq_re_01 = 0.1, hq_re_11 = 0.1;
    parameter real hq_im_00 = 0.1, hq_im_10 = 0.1, hq_im_01 = 0.1, hq_im_11 = 0.1;
    parameter real hi_re_00_fine = 0.1, hi_re_10_fine = 0.1, hi_re_01_fine = 0.1, hi_re_11_fine = 0.1;
    parameter real hi_im_00_fine = -0.1, hi_im_10_fine = -0.1, hi_im_01_fine = -0.1, hi_im_11_fine = -0.1;
    parameter real hq_re_00_fine = 0.1, hq_re_10_fine = 0.1, hq_re_01_fine = 0.1, hq_re_11_fine = 0.1;
    parameter real hq_im_00_fine = 0.1, hq_im_10_fine = 0.1, hq_im_01_fine = 0.1, hq_im_11_fine = 0.1;

    // transconductance, gate to differential output, at code magnitudes 0, 4, 8, 16, 32, 48, 63
    parameter real ti_re_0 = 0, ti_re_4 = 1.2m, ti_re_8 = 2.5m, ti_re_16 = 5m, ti_re_32 = 10m, ti_re_48 = 15m, ti_re_63 = 20m;
    parameter real ti_im_0 = 0, ti_im_4 = 0, ti_im_8 = 0, ti_im_16 = 0, ti_im_32 = 0, ti_im_48 = 0, ti_im_63 = 0;
    parameter real tq_re_0 = 0, tq_re_4 = 1.2m, tq_re_8 = 2.5m, tq_re_16 = 5m, tq_re_32 = 10m, tq_re_48 = 15m, tq_re_63 = 20m;
    parameter real tq_im_0 = 0, tq_im_4 = 0, tq_im_8 = 0, tq_im_16 = 0, tq_im_32 = 0, tq_im_48 = 0, tq_im_63 = 0;
    parameter real ti_re_0_fine = 0, ti_re_4_fine = 0.3m, ti_re_8_fine = 0.6m, ti_re_16_fine = 1.2m,
                   ti_re_32_fine = 2.5m, ti_re_48_fine = 3.7m, ti_re_63_fine = 5m;
    parameter real ti_im_0_fine = 0, ti_im_4_fine = 0, ti_im_8_fine = 0, ti_im_16_fine = 0,
                   ti_im_32_fine = 0, ti_im_48_fine = 0, ti_im_63_fine = 0;
    parameter real tq_re_0_fine = 0, tq_re_4_fine = 0.3m, tq_re_8_fine = 0.6m, tq_re_16_fine = 1.2m,
                   tq_re_32_fine = 2.5m, tq_re_48_fine = 3.7m, tq_re_63_fine = 5m;
    parameter real tq_im_0_fine = 0, tq_im_4_fine = 0, tq_im_8_fine = 0, tq_im_16_fine = 0,
                   tq_im_32_fine = 0, tq_im_48_fine = 0, tq_im_63_fine = 0;

    // negative weights: the code-dependent part turned by this ratio, about -1
    parameter real rhoi_re = -1, rhoi_im = 0, rhoq_re = -1, rhoq_im = 0;
    parameter real rhoi_re_fine = -1, rhoi_im_fine = 0, rhoq_re_fine = -1, rhoq_im_fine = 0;

    // compression knee of the tanh law at the gate
    parameter real kneei = 1 from (0:inf), kneeq = 1 from (0:inf);
    parameter real kneei_fine = 1 from (0:inf), kneeq_fine = 1 from (0:inf);

    // DC tail current at full scale
    parameter real idci = 3m from [0:inf), idcq = 3m from [0:inf);
    parameter real idci_fine = 0.75m from [0:inf), idcq_fine = 0.75m from [0:inf);

    // output conductance and capacitance at full scale
    parameter real gout = 0 from [0:inf), cout = 0;
    parameter real gout_fine = 0 from [0:inf), cout_fine = 0;

    real omega, half, on, ff, si, sq, xi, xq, vt, tau;
    real hi_re, hi_im, hq_re, hq_im, gt, ct, li, lq, ki, kq;
    real yi, yq, fi_re, fi_im, fq_re, fq_im, ai_re, ai_im, aq_re, aq_im;
    real ri_re, ri_im, rq_re, rq_im, ti_re, ti_im, tq_re, tq_im;
    real idiff, idc, go, co;

    analog function real level;
        input v, half, scale;
        real v, half, scale;
        begin
            level = 0.5 * (1 + tanh((v - half) / (2 * scale)));
        end
    endfunction

    analog function real mix;
        input coarse_value, fine_value, f;
        real coarse_value, fine_value, f;
        begin
            mix = coarse_value + f * (fine_value - coarse_value);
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

        // enable and range
        on = level(V(en, vss), half, vth_scale);
        ff = level(V(fine, vss), half, vth_scale);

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
        // With en low no tail current flows, so the load is taken as the one at code 0.
        li = on * mix(code_table(xi, 0, wi_4, wi_8, wi_16, wi_32, wi_48, 1),
                      code_table(xi, 0, wi_4_fine, wi_8_fine, wi_16_fine, wi_32_fine, wi_48_fine, 1), ff);
        lq = on * mix(code_table(xq, 0, wq_4, wq_8, wq_16, wq_32, wq_48, 1),
                      code_table(xq, 0, wq_4_fine, wq_8_fine, wq_16_fine, wq_32_fine, wq_48_fine, 1), ff);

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
        gt = mix(corners(gtap_00, gtap_10, gtap_01, gtap_11, li, lq),
                 corners(gtap_00_fine, gtap_10_fine, gtap_01_fine, gtap_11_fine, li, lq), ff);
        ct = mix(corners(ctap_00, ctap_10, ctap_01, ctap_11, li, lq),
                 corners(ctap_00_fine, ctap_10_fine, ctap_01_fine, ctap_11_fine, li, lq), ff);
        I(tap, vss) <+ gt * vt + ddt(ct * vt);

        // gate voltages
        hi_re = mix(corners(hi_re_00, hi_re_10, hi_re_01, hi_re_11, li, lq),
                    corners(hi_re_00_fine, hi_re_10_fine, hi_re_01_fine, hi_re_11_fine, li, lq), ff);
        hi_im = mix(corners(hi_im_00, hi_im_10, hi_im_01, hi_im_11, li, lq),
                    corners(hi_im_00_fine, hi_im_10_fine, hi_im_01_fine, hi_im_11_fine, li, lq), ff);
        hq_re = mix(corners(hq_re_00, hq_re_10, hq_re_01, hq_re_11, li, lq),
                    corners(hq_re_00_fine, hq_re_10_fine, hq_re_01_fine, hq_re_11_fine, li, lq), ff);
        hq_im = mix(corners(hq_im_00, hq_im_10, hq_im_01, hq_im_11, li, lq),
                    corners(hq_im_00_fine, hq_im_10_fine, hq_im_01_fine, hq_im_11_fine, li, lq), ff);
        V(gate_i) <+ (hi_re + hi_im) * vt - 2 * hi_im * V(lag_tap);
        V(gate_q) <+ (hq_re + hq_im) * vt - 2 * hq_im * V(lag_tap);

        // compression
        ki = mix(kneei, kneei_fine, ff);
        kq = mix(kneeq, kneeq_fine, ff);
        yi = ki * tanh(V(gate_i) / ki);
        yq = kq * tanh(V(gate_q) / kq);

        // transconductance against the signed code: the code-dependent part above the
        // zero-code feedthrough, turned by rho when the sign pin is high
        fi_re = mix(ti_re_0, ti_re_0_fine, ff);
        fi_im = mix(ti_im_0, ti_im_0_fine, ff);
        fq_re = mix(tq_re_0, tq_re_0_fine, ff);
        fq_im = mix(tq_im_0, tq_im_0_fine, ff);
        ai_re = mix(code_table(xi, ti_re_0, ti_re_4, ti_re_8, ti_re_16, ti_re_32, ti_re_48, ti_re_63),
                    code_table(xi, ti_re_0_fine, ti_re_4_fine, ti_re_8_fine, ti_re_16_fine,
                               ti_re_32_fine, ti_re_48_fine, ti_re_63_fine), ff) - fi_re;
        ai_im = mix(code_table(xi, ti_im_0, ti_im_4, ti_im_8, ti_im_16, ti_im_32, ti_im_48, ti_im_63),
                    code_table(xi, ti_im_0_fine, ti_im_4_fine, ti_im_8_fine, ti_im_16_fine,
                               ti_im_32_fine, ti_im_48_fine, ti_im_63_fine), ff) - fi_im;
        aq_re = mix(code_table(xq, tq_re_0, tq_re_4, tq_re_8, tq_re_16, tq_re_32, tq_re_48, tq_re_63),
                    code_table(xq, tq_re_0_fine, tq_re_4_fine, tq_re_8_fine, tq_re_16_fine,
                               tq_re_32_fine, tq_re_48_fine, tq_re_63_fine), ff) - fq_re;
        aq_im = mix(code_table(xq, tq_im_0, tq_im_4, tq_im_8, tq_im_16, tq_im_32, tq_im_48, tq_im_63),
                    code_table(xq, tq_im_0_fine, tq_im_4_fine, tq_im_8_fine, tq_im_16_fine,
                               tq_im_32_fine, tq_im_48_fine, tq_im_63_fine), ff) - fq_im;
        ri_re = mix(rhoi_re, rhoi_re_fine, ff);
        ri_im = mix(rhoi_im, rhoi_im_fine, ff);
        rq_re = mix(rhoq_re, rhoq_re_fine, ff);
        rq_im = mix(rhoq_im, rhoq_im_fine, ff);
        ti_re = fi_re + (1 - si) * ai_re + si * (ri_re * ai_re - ri_im * ai_im);
        ti_im = fi_im + (1 - si) * ai_im + si * (ri_re * ai_im + ri_im * ai_re);
        tq_re = fq_re + (1 - sq) * aq_re + sq * (rq_re * aq_re - rq_im * aq_im);
        tq_im = fq_im + (1 - sq) * aq_im + sq * (rq_re * aq_im + rq_im * aq_re);

        // output currents, none with en low
        I(lag_i) <+ V(lag_i) - yi + tau * ddt(V(lag_i));
        I(lag_q) <+ V(lag_q) - yq + tau * ddt(V(lag_q));
        idiff = on * ((ti_re + ti_im) * yi - 2 * ti_im * V(lag_i) + (tq_re + tq_im) * yq - 2 * tq_im * V(lag_q));
        idc = on * (mix(idci, idci_fine, ff) * xi + mix(idcq, idcq_fine, ff) * xq);

        // outputs
        go = mix(gout, gout_fine, ff);
        co = mix(cout, cout_fine, ff);
        I(outp, vss) <+ idc / 2 + idiff / 2 + ddt(co * V(outp, vss));
        I(outn, vss) <+ idc / 2 - idiff / 2 + ddt(co * V(outn, vss));
        I(outp, vdd) <+ go * V(outp, vdd);
        I(outn, vdd) <+ go * V(outn, vdd);
    end
endmodule
