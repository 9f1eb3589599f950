* unity buffer for the pump replica node
.subckt cp_buf vdd vss in out nbias pbias

* input pair, same core as cp_amp
Mi1 o1 in tl vss nmos_slvt l=20n nfin=8      $ weak inversion, gm/ID near 25
Mi2 d2 out tl vss nmos_slvt l=20n nfin=8
Mtail tl nbias vss vss nmos_lvt l=20n nfin=2  $ 10 uA

* mirror load, diode on the feedback side
Ml1 o1 d2 vdd vdd pmos_slvt l=20n nfin=8
Ml2 d2 d2 vdd vdd pmos_slvt l=20n nfin=8

* class-A output stage
* The replica node takes the whole pump current while only one switch is on, so the
* stage idles at 180 uA and can sink the 113 uA of the ss corner with margin.
Mcs out o1 vdd vdd pmos_slvt l=20n nfin=288   $ 36 times the load device
Msink out nbias vss vss nmos_lvt l=20n nfin=36 $ 18 nbias units, 180 uA

* Miller compensation with nulling resistor
Rz o1 cz {2k*rfac}
Cc cz out {0.4p*cfac}

* wire load
Cw_o1 o1 vss {cwire*cfac}
Cw_d2 d2 vss {cwire*cfac}
Cw_tl tl vss {cwire*cfac}
Cw_cz cz vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends cp_buf
