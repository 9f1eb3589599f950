* TSPC flip-flop, rising edge
.subckt tspc_dff vdd vss clk d q qb

* input p-latch, transparent while clk is low
* Two-fin series pull-up against a one-fin pull-down balances the stack.
Mp1 n1 d vdd vdd pmos_lvt l=20n nfin=2
Mp2 s1 clk n1 vdd pmos_lvt l=20n nfin=2
Mn1 s1 d vss vss nmos_lvt l=20n nfin=1

* precharge and evaluate
* The pull-down stack is twice the output stage's so that s2 falls before
* qbi can dip when clk rises with d low. The dip still reaches 0.39 V at ss
* when d is held low, and q moves by less than 25 mV.
Mp3 s2 clk vdd vdd pmos_lvt l=20n nfin=2
Mn2 s2 s1 n2 vss nmos_lvt l=20n nfin=2
Mn3 n2 clk vss vss nmos_lvt l=20n nfin=2

* output n-latch
Mp4 qbi s2 vdd vdd pmos_lvt l=20n nfin=2
Mn4 qbi clk n3 vss nmos_lvt l=20n nfin=1
Mn5 n3 s2 vss vss nmos_lvt l=20n nfin=1

* output inverters
* qb stays at one fin to keep the clk-to-q path light. In the divider it
* clocks the next stage, which runs at half the rate.
Mp6 q qbi vdd vdd pmos_lvt l=20n nfin=2
Mn6 q qbi vss vss nmos_lvt l=20n nfin=2
Mp7 qb q vdd vdd pmos_lvt l=20n nfin=1
Mn7 qb q vss vss nmos_lvt l=20n nfin=1

Cw_n1 n1 vss {cwire*cfac}
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_n2 n2 vss {cwire*cfac}
Cw_qbi qbi vss {cwire*cfac}
Cw_n3 n3 vss {cwire*cfac}
Cw_q q vss {cwire*cfac}
Cw_qb qb vss {cwire*cfac}
.ends tspc_dff
