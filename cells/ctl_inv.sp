* control inverter for preset and the pump enable
.subckt ctl_inv vdd vss in out
* static control line, so minimum devices serve
Mp out in vdd vdd pmos_lvt l=20n nfin=2
Mn out in vss vss nmos_lvt l=20n nfin=2
Cw_out out vss {cwire*cfac}
.ends ctl_inv
