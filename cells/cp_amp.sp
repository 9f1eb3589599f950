* two-stage amplifier for the pump source gates
.subckt cp_amp vdd vss inp inn out nbias pbias

* input pair, SLVT so it still works with the inputs at 0.25 V at ff
* Pair and load are 32 fins, for an offset sigma near 4 mV (8 mV at 8 fins), which the up source's output
* conductance at 0.45 V turns into up/down mismatch.
Mi1 o1 inp tl vss nmos_slvt l=20n nfin=32      $ deep weak inversion
Mi2 d2 inn tl vss nmos_slvt l=20n nfin=32
Mtail tl nbias vss vss nmos_lvt l=20n nfin=2  $ 10 uA

* mirror load, diode on the inn side
Ml1 o1 d2 vdd vdd pmos_slvt l=20n nfin=32
Ml2 d2 d2 vdd vdd pmos_slvt l=20n nfin=32

* second stage
Mcs out o1 vdd vdd pmos_slvt l=20n nfin=128     $ same density as the load, 20 uA
Msink1 out nbias sk vss nmos_lvt l=20n nfin=8  $ two-high for output resistance
Msink2 sk nbias vss vss nmos_lvt l=20n nfin=8

* Miller compensation with nulling resistor
Rz o1 cz {8k*rfac}
Cc cz out {0.4p*cfac}

* wire load
Cw_o1 o1 vss {cwire*cfac}
Cw_d2 d2 vss {cwire*cfac}
Cw_tl tl vss {cwire*cfac}
Cw_cz cz vss {cwire*cfac}
Cw_sk sk vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends cp_amp
