* Divide-by-16 with edge window
.subckt div16 vdd vss clk wclk en win out state0 state1 state2 state3

* ripple count, each stage clocked by the inverse of the one before
xbit0 vdd vss clk d0 state0 qb0 tspc_dff
xbit1 vdd vss qb0 qb1 state1 qb1 tspc_dff
xbit2 vdd vss qb1 qb2 state2 qb2 tspc_dff
xbit3 vdd vss qb2 out state3 out tspc_dff

* window and hold, the window retimed on wclk
xwindow vdd vss clk wclk en state0 state1 state2 state3 d0 win div_window
.ends div16
