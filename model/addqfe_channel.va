`include "constants.vams"
`include "disciplines.vams"

module addqfe_channel(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical charge, pre, pre_rate, pref_rate, pz_int, integ, integ_lag, bq, bq_rate, lead, band, band_rate;

    // preamplifier and feedback transistor
    parameter real vin0 = 0.3434 from (0:inf);
    parameter real gin = 1.0 from (0:inf);
    parameter real cf = 6.259e-13 from (0:inf);
    parameter real fpre = 8.003e+07 from (0:inf);
    parameter real qpre = 0.8471 from (0:inf);
    parameter real ispec = 2.372e-08 from (0:inf);
    parameter real xpinch = 2.494;
    parameter real uslope = 0.02818 from (0:inf);

    // follower on Cpz
    parameter real tfol = 3.331e-09 from (0:inf);

    // pole-zero network
    parameter real cpz = 4.814e-12 from (0:inf);
    parameter real npz = 8.0 from (0:inf);

    // shaper integrator
    parameter real rs = 1.852e+04 from (0:inf);
    parameter real cs = 1.768e-12 from (0:inf);
    parameter real tint = 4.162e-09 from (0:inf);
    parameter real zint = 3.351e-09 from [0:inf);

    // shaper biquad
    parameter real kbq = 4.552 from (0:inf);
    parameter real fbq = 4.497e+06 from (0:inf);
    parameter real qbq = 0.5495 from (0:inf);
    parameter real zbq = 2.437e-09 from [0:inf);

    // buffer
    parameter real gbuf = 1.954 from (0:inf);
    parameter real tbuf = 2.499e-08 from (0:inf);
    parameter real zbuf = 1.051e-08 from [0:inf);
    parameter real fbuf = 2.978e+07 from (0:inf);
    parameter real qbuf = 0.7812 from (0:inf);

    // output stage
    parameter real kcm = 0.4767 from (0:1);
    parameter real voff = 0.001578;
    parameter real kquad = 8.831e-05;
    parameter real vhigh = 0.9534 from (0:inf);
    parameter real vlow = -1.025 from (-inf:0);
    parameter real vsoft = 0.06927 from (0:inf);
    parameter real rout = 10.0 from (0:inf);

    // every internal state is a voltage against vss; cnorm scales its equation so that its charge
    // stays well above ngspice's chgtol and its truncation error is judged
    parameter real cnorm = 1e-9 from (0:inf);

    real v_fb, i_fb, i_in, i_pz, w_pre, w_bq, w_buf, v_sh, v_lead, v_lin, v_out;

    // softplus, safe against overflow
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 30.0)
                softplus = z;
            else
                softplus = ln(1.0 + exp(z));
        end
    endfunction

    // EKV interpolation of the drain current; weak inversion when x is well below 0
    analog function real ekv;
        input x;
        real x;
        begin
            ekv = pow(softplus(x / 2.0), 2.0);
        end
    endfunction

    analog begin
        w_pre = 2.0 * `M_PI * fpre;
        w_bq = 2.0 * `M_PI * fbq;
        w_buf = 2.0 * `M_PI * fbuf;

        // preamplifier input, a virtual ground at vin0
        i_in = gin * (V(in, vss) - vin0);
        I(in, vss) <+ i_in;

        // feedback transistor Mf, source on in, drain on pre
        v_fb = V(pre, vss);
        i_fb = ispec * (ekv(xpinch) - ekv(xpinch - v_fb / uslope));

        // preamplifier integrator on Cf
        I(charge, vss) <+ cnorm * (ddt(V(charge, vss)) + (i_in + i_fb) / cf);

        // preamplifier rise
        I(pre, vss) <+ cnorm * (ddt(V(pre, vss)) - w_pre * V(pre_rate, vss));
        I(pre_rate, vss) <+ cnorm * (ddt(V(pre_rate, vss)) - w_pre * (V(charge, vss) - V(pre, vss)) + w_pre / qpre * V(pre_rate, vss));

        // follower that drives Cpz, a lag of tfol behind pre; its output's rate is kept as a state,
        // like pre's, so that Cpz's current is no difference of two states
        I(pref_rate, vss) <+ cnorm * (tfol * ddt(V(pref_rate, vss)) + V(pref_rate, vss) - V(pre_rate, vss));

        // pole-zero network, Cpz on the follower's output and Mpz of npz times Mf on pre
        i_pz = cpz * w_pre * V(pref_rate, vss) + npz * i_fb;

        // shaper integrator, Rs and Cs
        I(pz_int, vss) <+ cnorm * (ddt(V(pz_int, vss)) + (V(pz_int, vss) / rs + i_pz) / cs);

        // shaper integrator amplifier, pole and right-half-plane zero
        I(integ_lag, vss) <+ cnorm * (tint * ddt(V(integ_lag, vss)) + V(integ_lag, vss) - V(pz_int, vss));
        I(integ, vss) <+ cnorm * (V(integ, vss) - V(integ_lag, vss) + zint / tint * (V(pz_int, vss) - V(integ_lag, vss)));

        // shaper biquad, complex poles and right-half-plane zero, inverting
        I(bq, vss) <+ cnorm * (ddt(V(bq, vss)) - w_bq * V(bq_rate, vss));
        I(bq_rate, vss) <+ cnorm * (ddt(V(bq_rate, vss)) - w_bq * (V(integ, vss) - V(bq, vss)) + w_bq / qbq * V(bq_rate, vss));
        v_sh = -kbq * (V(bq, vss) - zbq * w_bq * V(bq_rate, vss));

        // buffer, lead-lag and bandwidth with a double zero
        I(lead, vss) <+ cnorm * (tbuf * ddt(V(lead, vss)) + V(lead, vss) - v_sh);
        v_lead = V(lead, vss) + zbuf / tbuf * (v_sh - V(lead, vss));
        I(band, vss) <+ cnorm * (ddt(V(band, vss)) - w_buf * V(band_rate, vss));
        I(band_rate, vss) <+ cnorm * (ddt(V(band_rate, vss)) - w_buf * (v_lead - V(band, vss)) + w_buf / qbuf * V(band_rate, vss));

        // buffer gain of two and resting offset
        v_lin = gbuf * (V(band, vss) + zbuf * w_buf * V(band_rate, vss)) + voff;
        v_lin = v_lin + kquad * v_lin * v_lin;

        // output swing limits
        v_out = v_lin - vsoft * softplus((v_lin - vhigh) / vsoft) + vsoft * softplus((vlow - v_lin) / vsoft);

        // differential output around the buffer's common mode
        I(outp, vss) <+ (V(outp, vss) - kcm * V(vdd, vss) - v_out / 2.0) / rout;
        I(outn, vss) <+ (V(outn, vss) - kcm * V(vdd, vss) + v_out / 2.0) / rout;
    end
endmodule
