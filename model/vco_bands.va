// Ring phase against the reference over every band code, as the time offset e of the divided edge (1 V = 1 ps)

`include "disciplines.vams"

module vco_bands(e, vctrl, inj_en, code, run, pmid);
    inout e;
    input vctrl, inj_en, code, run, pmid;
    electrical e, vctrl, inj_en, code, run, pmid;

    parameter real fref = 250e6 from (0:inf);
    parameter real divide = 16 from (0:inf);

    // Period at vmid comes in on pmid in ps, one table entry a code. Its shape against
    // vctrl is the fit sum of p_ij code^i vctrl^j, taken relative to its value at vmid.
    parameter real vmid = 0.35 from (0:inf);
    parameter real p00 = 250e-12;
    parameter real p01 = 0;
    parameter real p02 = 0;
    parameter real p10 = 0;
    parameter real p11 = 0;
    parameter real p12 = 0;
    parameter real p20 = 0;
    parameter real p21 = 0;
    parameter real p22 = 0;
    parameter real period_floor = 20e-12 from (0:inf);

    parameter real beta = 0.5 from (0:1);
    parameter real lock_range = 7e-12 from (0:inf);
    parameter real inj_null = 0;

    real v, c, shape, period, frequency, drift;
    real half_period, pull_rate, window, offset, wrapped, held;

    analog begin
        v = V(vctrl);
        c = V(code);

        // free-running frequency, zero while the ring is held
        shape = (((p22 * v + p21) * v + p20) * c + (p12 * v + p11) * v + p10) * c + (p02 * v + p01) * v + p00;
        shape = shape / ((((p22 * vmid + p21) * vmid + p20) * c + (p12 * vmid + p11) * vmid + p10) * c
                         + (p02 * vmid + p01) * vmid + p00);
        period = max(1e-12 * V(pmid) * shape, period_floor);
        frequency = min(max(V(run), 0), 1) / period;
        drift = frequency / (divide * fref) - 1;

        // The switch has no polarity, so the pull repeats every half VCO period.
        half_period = 1 / fref / divide / 2;
        pull_rate = -ln(1 - beta) * fref;
        window = lock_range * fref / pull_rate;
        offset = 1e-12 * V(e) - inj_null;
        wrapped = offset - half_period * floor(offset / half_period + 0.5);
        held = min(max(wrapped, -window), window);

        // de/dt = -drift - inj_en * pull_rate * held
        I(e) <+ ddt(1e-12 * V(e));
        I(e) <+ drift + V(inj_en) * pull_rate * held;
    end
endmodule
