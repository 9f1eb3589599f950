// Bench-only cap on the transient step between two times
`include "disciplines.vams"

module step_bound(p);
    inout p;
    electrical p;
    parameter real fine = 1.25e-12 from (0:inf);
    parameter real start = 0;
    parameter real until = 0;

    analog begin
        I(p) <+ 0;
        if ($abstime >= start && $abstime < until)
            $bound_step(fine);
    end
endmodule
