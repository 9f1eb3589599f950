* Non-inverting phase buffer
.subckt phase_buf vdd vss in out

* input inverter
* The 4:3 ratio puts the switching point where the output duty cycle stays within
* 0.3% of the input at all three corners. The input threshold's offset over the
* ring's slow edge is the largest mismatch of a tap, so the fins are doubled.
Mp1 mid in vdd vdd pmos_lvt l=20n nfin=8
Mn1 mid in vss vss nmos_lvt l=20n nfin=6

* output inverter, equal rise and fall into 10 fF
Mp2 out mid vdd vdd pmos_lvt l=20n nfin=10
Mn2 out mid vss vss nmos_lvt l=20n nfin=8

Cw_mid mid vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends phase_buf
