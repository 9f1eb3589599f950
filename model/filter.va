// Second-order passive loop filter on vctrl, deck node c1 on port rc

`include "disciplines.vams"

module loop_filter(vctrl, rc);
    inout vctrl, rc;
    electrical vctrl, rc;

    parameter real r = 4.2e3 from (0:inf);
    parameter real c1 = 30e-12 from (0:inf);
    parameter real c2 = 2.5e-12 from (0:inf);

    analog begin
        I(vctrl, rc) <+ V(vctrl, rc) / r;
        I(rc) <+ c1 * ddt(V(rc));
        I(vctrl) <+ c2 * ddt(V(vctrl));
    end
endmodule
