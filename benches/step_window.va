// Bench-only cap on the transient step inside a window that comes back every period
`include "disciplines.vams"

module step_window(p);
    inout p;
    electrical p;
    parameter real fine = 2e-12 from (0:inf);
    parameter real period = 4e-9 from (0:inf);
    parameter real start = 0;
    parameter real width = 0 from [0:inf);
    real phase;

    analog begin
        I(p) <+ 0;
        phase = $abstime - start - period * floor(($abstime - start) / period);
        if (phase < width)
            $bound_step(fine);
    end
endmodule
