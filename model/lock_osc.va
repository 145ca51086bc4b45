// SNIPE behavioural DCO and divider with a band and fine period table, for the lock-time model
`include "disciplines.vams"
`include "constants.vams"

module snipe_lock_osc(band0, band1, band2, band3, band4, band5, band6,
                      fine0, fine1, fine2, fine3, fine4, fine5, fine6,
                      hold, n0, n1, n2, n3, restart, slow, fast,
                      ph0, fb_div, fb, fbphase, fbperiod, clk_sd, vdd, vss);
    input band0, band1, band2, band3, band4, band5, band6;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    input hold, n0, n1, n2, n3, restart, slow, fast;
    output ph0, fb_div, fb, fbphase, fbperiod, clk_sd;
    inout vdd, vss;
    electrical band0, band1, band2, band3, band4, band5, band6;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    electrical hold, n0, n1, n2, n3, restart, slow, fast;
    electrical ph0, fb_div, fb, fbphase, fbperiod, clk_sd;
    electrical vdd, vss;

    // ring and divider phase states, in cycles (1 V = 1 cycle)
    electrical phi, psi, since, armed;

    // period at fine 0 and the fine span, each cubic in band, fitted at the corner
    (*type="instance"*) parameter real a0 = 200e-12 from (0:inf);
    (*type="instance"*) parameter real a1 = 1.6e-12;
    (*type="instance"*) parameter real a2 = 0;
    (*type="instance"*) parameter real a3 = 0;
    (*type="instance"*) parameter real c0 = 5e-12;
    (*type="instance"*) parameter real c1 = 0;
    (*type="instance"*) parameter real c2 = 0;
    (*type="instance"*) parameter real c3 = 0;
    (*type="instance"*) parameter real tdiv = 40e-12 from [0:inf);
    (*type="instance"*) parameter real tretime = 70e-12 from [0:inf);
    (*type="instance"*) parameter real skew = 0 from [0:inf);
    (*type="instance"*) parameter real park = 0.875 from (0:1);
    // table moved by this share: slow high multiplies every period by 1 + move, fast by 1 - move
    (*type="instance"*) parameter real move = 0 from [0:0.1);
    parameter real skip = 1;
    parameter real retime_phase = 0.625;
    parameter real gpark = 100e9 from (0:inf);
    parameter real sharp = 6 from (0:inf);
    parameter real vwidth = 0.01 from (0:inf);
    parameter real tstart = 1e-12 from (0:inf);

    real supply, mid, band, fine, ratio, period, freq, h, r, shift;
    real start, ring_phase, div_phase, fb_phase, ring_park, div_park, ring_rate, div_rate;

    analog function real bit;
        input v, mid, width;
        real v, mid, width;
        bit = 0.5 * (1 + tanh((v - mid) / width));
    endfunction

    analog function real square;
        input x, height, sharp;
        real x, height, sharp;
        square = 0.5 * height * (1 + tanh(sharp * sin(2 * `M_PI * x)));
    endfunction

    analog begin
        supply = V(vdd, vss);
        mid = 0.5 * supply;

        // codes
        band = bit(V(band0, vss), mid, vwidth) + 2 * bit(V(band1, vss), mid, vwidth)
             + 4 * bit(V(band2, vss), mid, vwidth) + 8 * bit(V(band3, vss), mid, vwidth)
             + 16 * bit(V(band4, vss), mid, vwidth) + 32 * bit(V(band5, vss), mid, vwidth)
             + 64 * bit(V(band6, vss), mid, vwidth);
        fine = bit(V(fine0, vss), mid, vwidth) + 2 * bit(V(fine1, vss), mid, vwidth)
             + 4 * bit(V(fine2, vss), mid, vwidth) + 8 * bit(V(fine3, vss), mid, vwidth)
             + 16 * bit(V(fine4, vss), mid, vwidth) + 32 * bit(V(fine5, vss), mid, vwidth)
             + 64 * bit(V(fine6, vss), mid, vwidth);
        ratio = bit(V(n0, vss), mid, vwidth) + 2 * bit(V(n1, vss), mid, vwidth)
              + 4 * bit(V(n2, vss), mid, vwidth) + 8 * bit(V(n3, vss), mid, vwidth);
        ratio = max(ratio, 1);
        h = bit(V(hold, vss), mid, vwidth);
        r = bit(V(restart, vss), mid, vwidth);
        shift = move * (bit(V(slow, vss), mid, vwidth) - bit(V(fast, vss), mid, vwidth));

        // period table
        period = a0 + band * (a1 + band * (a2 + band * a3))
               + (c0 + band * (c1 + band * (c2 + band * c3))) * fine / 127;
        period = period * (1 + shift);
        freq = 1 / period;

        // hold, skew, restart and the uncounted first edge as in snipe_osc_div
        ring_phase = V(phi) + park;
        div_phase = V(psi) + (park - skip) / ratio;
        ring_park = park - skew * freq;
        div_park = (ring_park - skip) / ratio;
        ring_rate = freq * (1 - h) - h * gpark * sin(2 * `M_PI * (ring_phase - ring_park)) / (2 * `M_PI);
        div_rate = freq / ratio * (1 - r) - r * gpark * sin(2 * `M_PI * (div_phase - div_park)) / (2 * `M_PI);
        start = exp(-$abstime / tstart);
        I(phi) <+ ddt(1e-12 * V(phi)) - 1e-12 * (1 - start) * ring_rate + 1e-3 * start * V(phi);
        I(psi) <+ ddt(1e-12 * V(psi)) - 1e-12 * (1 - start) * div_rate + 1e-3 * start * V(psi);

        // The divider parks at the nearest whole cycle of div_park, so the gate past the
        // uncounted edge counts the divider's own cycles since the release instead.
        I(since) <+ ddt(1e-12 * V(since)) + 1e-3 * start * V(since)
            - 1e-12 * (1 - start) * (freq / ratio * (1 - r) - r * gpark * V(since));
        I(armed) <+ ddt(1e-12 * V(armed)) + 1e-3 * start * V(armed)
            - 1e-12 * (1 - start) * gpark * ((1 - V(armed)) * bit(V(since), 0.6, 0.02)
                                             - V(armed) * r);

        // The retimed fb rises on the ph5 edge after the counted ph0 edge, plus the retime delay.
        fb_phase = div_phase - (retime_phase + tretime * freq) / ratio;

        V(ph0, vss) <+ square(ring_phase, supply, sharp);
        V(fb_div, vss) <+ V(armed) * square(div_phase - tdiv * freq / ratio, supply, sharp * ratio);
        V(fb, vss) <+ V(armed) * square(fb_phase, supply, sharp * ratio);
        V(fbphase, vss) <+ fb_phase;
        V(fbperiod, vss) <+ ratio * period * 1e9;
        V(clk_sd, vss) <+ square(ring_phase / 4, supply, 4 * sharp);
    end
endmodule
