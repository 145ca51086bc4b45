// SNIPE behavioural DCO with divider, for the settling run and the loop model
`include "disciplines.vams"
`include "constants.vams"

module snipe_osc_div(band0, band1, band2, band3, band4, band5, band6,
                     fine0, fine1, fine2, fine3, fine4, fine5, fine6,
                     hold, n0, n1, n2, n3, restart,
                     ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, fb_div, clk_sd,
                     vdd, vss);
    input band0, band1, band2, band3, band4, band5, band6;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    input hold, n0, n1, n2, n3, restart;
    output ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, fb_div, clk_sd;
    inout vdd, vss;
    electrical band0, band1, band2, band3, band4, band5, band6;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    electrical hold, n0, n1, n2, n3, restart;
    electrical ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, fb_div, clk_sd;
    electrical vdd, vss;

    // ring and divider phase states, in cycles (1 V = 1 cycle)
    electrical phi, psi, armed;

    // period table T = t0 + tband*band + tfine*fine, fitted at the corner
    (*type="instance"*) parameter real t0 = 200e-12 from (0:inf);
    (*type="instance"*) parameter real tband = 1.6e-12;
    (*type="instance"*) parameter real tfine = 0.04e-12;
    (*type="instance"*) parameter real tdiv = 40e-12 from [0:inf);
    (*type="instance"*) parameter real skew = 0 from [0:inf);
    (*type="instance"*) parameter real park = 0.875 from (0:1);
    parameter real skip = 1;
    parameter real gpark = 100e9 from (0:inf);
    parameter real sharp = 6 from (0:inf);
    parameter real vwidth = 0.01 from (0:inf);
    parameter real tstart = 1e-12 from (0:inf);

    real supply, mid, band, fine, ratio, period, freq, h, r;
    real start, ring_phase, div_phase, ring_park, div_park, ring_rate, div_rate;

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

        period = t0 + tband * band + tfine * fine;
        freq = 1 / period;

        // The states integrate from zero at the operating point, so phase is state plus park.
        ring_phase = V(phi) + park;
        div_phase = V(psi) + (park - skip) / ratio;

        // Hold parks ph0 low, one stage before its rising edge, as the ring's hold pair does.
        // Skew delays the first wavefront after release to give a start phase error. The
        // divider's synchronous restart lets the first ph0 edge after release go uncounted
        // (skip), as the transistor divider does.
        ring_park = park - skew * freq;
        div_park = (ring_park - skip) / ratio;

        // fb_div is gated off until the divider is past the uncounted edge, because a
        // periodic phase would otherwise rise once right after release.
        ring_rate = freq * (1 - h) - h * gpark * sin(2 * `M_PI * (ring_phase - ring_park)) / (2 * `M_PI);
        div_rate = freq / ratio * (1 - r) - r * gpark * sin(2 * `M_PI * (div_phase - div_park)) / (2 * `M_PI);
        // The start term gives the phase states an operating point at zero, which
        // analysis("static") does not under ngspice's OSDI. Every edge lags by tstart.
        start = exp(-$abstime / tstart);
        I(phi) <+ ddt(1e-12 * V(phi)) - 1e-12 * (1 - start) * ring_rate + 1e-3 * start * V(phi);
        I(psi) <+ ddt(1e-12 * V(psi)) - 1e-12 * (1 - start) * div_rate + 1e-3 * start * V(psi);
        I(armed) <+ ddt(1e-12 * V(armed)) + 1e-3 * start * V(armed)
            - 1e-12 * (1 - start) * gpark * ((1 - V(armed)) * bit(div_phase - div_park, 0.6, 0.02)
                                             - V(armed) * r);

        // Divided outputs get a steeper tanh so that their edges match the ring's.
        V(ph0, vss) <+ square(ring_phase, supply, sharp);
        V(ph1, vss) <+ square(ring_phase - 0.125, supply, sharp);
        V(ph2, vss) <+ square(ring_phase - 0.25, supply, sharp);
        V(ph3, vss) <+ square(ring_phase - 0.375, supply, sharp);
        V(ph4, vss) <+ square(ring_phase - 0.5, supply, sharp);
        V(ph5, vss) <+ square(ring_phase - 0.625, supply, sharp);
        V(ph6, vss) <+ square(ring_phase - 0.75, supply, sharp);
        V(ph7, vss) <+ square(ring_phase - 0.875, supply, sharp);
        V(fb_div, vss) <+ V(armed) * square(div_phase - tdiv * freq / ratio, supply, sharp * ratio);
        V(clk_sd, vss) <+ square(ring_phase / 4, supply, 4 * sharp);
    end
endmodule
