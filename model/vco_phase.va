// Ring phase against the reference, as the time offset e of the divided edge (1 V = 1 ps)

`include "disciplines.vams"

module vco_phase(e, vctrl, inj_en);
    inout e;
    input vctrl, inj_en;
    electrical e, vctrl, inj_en;

    parameter real fref = 250e6 from (0:inf);
    parameter real divide = 16 from (0:inf);
    parameter real freq3 = 0;
    parameter real freq2 = 0;
    parameter real freq1 = 0;
    parameter real freq0 = 4e9;
    parameter real beta = 0.5 from (0:1);
    parameter real lock_range = 7e-12 from (0:inf);
    parameter real inj_null = 0;
    parameter real share = 0.5 from (0:1);

    real period, half_period, pull_rate, early_window, late_window;
    real offset, wrapped, held, frequency, drift;

    analog begin
        period = 1 / fref;
        half_period = period / divide / 2;
        pull_rate = -ln(1 - beta) * fref;
        // A pulse wholly after the sampled edge pulls with its later part alone, and one
        // wholly before it with its earlier part, so the lock range splits by share.
        early_window = 2 * (1 - share) * lock_range / (pull_rate * period);
        late_window = 2 * share * lock_range / (pull_rate * period);

        // free-running frequency
        frequency = ((freq3 * V(vctrl) + freq2) * V(vctrl) + freq1) * V(vctrl) + freq0;
        drift = frequency / (divide * fref) - 1;

        // The switch has no polarity, so the pull repeats every half VCO period.
        offset = 1e-12 * V(e) - inj_null;
        wrapped = offset - half_period * floor(offset / half_period + 0.5);
        held = min(max(wrapped, -early_window), late_window);

        // A current balance on node e, so de/dt = -drift - inj_en * pull_rate * held
        I(e) <+ ddt(1e-12 * V(e));
        I(e) <+ drift + V(inj_en) * pull_rate * held;
    end
endmodule
