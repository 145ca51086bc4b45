// SNIPE behavioural PFD, TDC staircase and window pair, for the lock-time model
`include "disciplines.vams"
`include "constants.vams"

module snipe_lock_pfd_tdc(ref, fbphase, fbperiod, enable,
                          tdc0, tdc1, tdc2, tdc3, tdc4, tdc5, tdc6, tdc7,
                          tdc8, tdc9, tdc10, tdc11, tdc12, tdc13, tdc14, tdc15,
                          sign, in_window, perr, vdd, vss);
    input ref, fbphase, fbperiod, enable;
    output tdc0, tdc1, tdc2, tdc3, tdc4, tdc5, tdc6, tdc7;
    output tdc8, tdc9, tdc10, tdc11, tdc12, tdc13, tdc14, tdc15;
    output sign, in_window, perr;
    inout vdd, vss;
    electrical ref, fbphase, fbperiod, enable;
    electrical tdc0, tdc1, tdc2, tdc3, tdc4, tdc5, tdc6, tdc7;
    electrical tdc8, tdc9, tdc10, tdc11, tdc12, tdc13, tdc14, tdc15;
    electrical sign, in_window, perr, vdd, vss;

    // master and slave of the sampled error, in ns (1 V = 1 ns)
    electrical master, slave;

    (*type="instance"*) parameter real tref = 3.2e-9 from (0:inf);
    (*type="instance"*) parameter real tfirst = 1e-9;
    (*type="instance"*) parameter real step = 5.8e-12 from (0:inf);
    (*type="instance"*) parameter real window = 40e-12 from (0:inf);
    // reference phase step: its edges come rstep earlier from tstep on, over tramp
    (*type="instance"*) parameter real rstep = 0;
    (*type="instance"*) parameter real tstep = 0;
    parameter real tramp = 5e-12 from (0:inf);
    parameter real vwidth = 0.01 from (0:inf);
    parameter real tau = 1e-12 from (0:inf);

    real supply, mid, en, low, cycles, lag, error, held, width, step_ns, stepped;

    analog function real bit;
        input v, mid, width;
        real v, mid, width;
        bit = 0.5 * (1 + tanh((v - mid) / width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        mid = 0.5 * supply;
        en = bit(V(enable, vss), mid, vwidth);
        low = 1 - bit(V(ref, vss), mid, vwidth);

        // The error comes from the reference and feedback phases, not from edge crossings, so
        // the sampling instant only enters through the frequency gap (under 0.1 ps at 1%).
        // The feedback period (in ns) turns the phase lag into time.
        // The reference step enters the phase here, since the ref pin only times the samples.
        stepped = rstep * 0.5 * (1 + tanh(($abstime - tstep) / tramp));
        cycles = ($abstime - tfirst + stepped) / tref;
        lag = cycles - V(fbphase, vss);
        error = (lag - floor(lag + 0.5)) * V(fbperiod, vss);

        // master tracks while ref is low and enabled, slave while ref is high
        I(master) <+ ddt(1e-12 * V(master)) + 1e-12 / tau * low * en * (V(master) - error)
                     + 1e-15 * V(master);
        I(slave) <+ ddt(1e-12 * V(slave)) + 1e-12 / tau * (1 - low) * (V(slave) - V(master))
                    + 1e-15 * V(slave);

        // staircase, mid-rise: taps = floor(|e| / step), 16 at most
        held = V(slave);
        step_ns = step * 1e9;
        width = 1e-3 * step_ns;
        V(tdc0, vss) <+ supply * en * bit(abs(held), 1 * step_ns, width);
        V(tdc1, vss) <+ supply * en * bit(abs(held), 2 * step_ns, width);
        V(tdc2, vss) <+ supply * en * bit(abs(held), 3 * step_ns, width);
        V(tdc3, vss) <+ supply * en * bit(abs(held), 4 * step_ns, width);
        V(tdc4, vss) <+ supply * en * bit(abs(held), 5 * step_ns, width);
        V(tdc5, vss) <+ supply * en * bit(abs(held), 6 * step_ns, width);
        V(tdc6, vss) <+ supply * en * bit(abs(held), 7 * step_ns, width);
        V(tdc7, vss) <+ supply * en * bit(abs(held), 8 * step_ns, width);
        V(tdc8, vss) <+ supply * en * bit(abs(held), 9 * step_ns, width);
        V(tdc9, vss) <+ supply * en * bit(abs(held), 10 * step_ns, width);
        V(tdc10, vss) <+ supply * en * bit(abs(held), 11 * step_ns, width);
        V(tdc11, vss) <+ supply * en * bit(abs(held), 12 * step_ns, width);
        V(tdc12, vss) <+ supply * en * bit(abs(held), 13 * step_ns, width);
        V(tdc13, vss) <+ supply * en * bit(abs(held), 14 * step_ns, width);
        V(tdc14, vss) <+ supply * en * bit(abs(held), 15 * step_ns, width);
        V(tdc15, vss) <+ supply * en * bit(abs(held), 16 * step_ns, width);
        V(sign, vss) <+ supply * en * bit(held, 0, width);

        // window pair: fb within W of the reference edge
        V(in_window, vss) <+ supply * en * bit(window * 1e9, abs(held), width);
        V(perr, vss) <+ held;
    end
endmodule
