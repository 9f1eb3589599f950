* dummy load for a tap buffer that feeds nothing
.subckt tap_load vdd vss in
* Two idle inverters with the gate area of one tspc_dff clock input and one
* edge_gate input, so that taps 2 to 7 load the ring like taps 0 and 1.
Mflop_p flop in vdd vdd pmos_lvt l=20n nfin=4
Mflop_n flop in vss vss nmos_lvt l=20n nfin=3
Mgate_p gate in vdd vdd pmos_lvt l=20n nfin=2
Mgate_n gate in vss vss nmos_lvt l=20n nfin=3
Cw_flop flop vss {cwire*cfac}
Cw_gate gate vss {cwire*cfac}
.ends tap_load
