* pump core: stacked sources, steering switches, smoothing capacitor
.subckt cp_core vdd vss up upb dn dnb pgate ngate rep out

* up source
* Six-high stack, only the top drain moves when the switches steer. At ss and 0.45 V the
* stack has about 0.18 V left, so it is shorter and wider than the down stack (2400 fins).
Mpu6 ps1 pgate vdd vdd pmos_lvt l=20n nfin=400
Mpu5 ps2 pgate ps1 vdd pmos_lvt l=20n nfin=400
Mpu4 ps3 pgate ps2 vdd pmos_lvt l=20n nfin=400
Mpu3 ps4 pgate ps3 vdd pmos_lvt l=20n nfin=400
Mpu2 ps5 pgate ps4 vdd pmos_lvt l=20n nfin=400
Mpu1 sp pgate ps5 vdd pmos_lvt l=20n nfin=400

* down source, eight-high, 1600 fins on nbias
Mnd1 sn ngate ns1 vss nmos_lvt l=20n nfin=200
Mnd2 ns1 ngate ns2 vss nmos_lvt l=20n nfin=200
Mnd3 ns2 ngate ns3 vss nmos_lvt l=20n nfin=200
Mnd4 ns3 ngate ns4 vss nmos_lvt l=20n nfin=200
Mnd5 ns4 ngate ns5 vss nmos_lvt l=20n nfin=200
Mnd6 ns5 ngate ns6 vss nmos_lvt l=20n nfin=200
Mnd7 ns6 ngate ns7 vss nmos_lvt l=20n nfin=200
Mnd8 ns7 ngate vss vss nmos_lvt l=20n nfin=200

* steering switches
* The NMOS switches to out are SLVT. With LVT on every gate, all four devices of a pair
* are nearly off as the gates cross mid-rail, sp and sn swing by up to 0.18 V, and at ss
* that swing starves the down source at 0.25 V and the up source at 0.45 V. The fins were
* trimmed on the pump bench's charge decks, where one fin moves the net charge per overlap
* by up to 0.035 fC, so keep them as a set together with the dummies below.
Msun sp up out vss nmos_slvt l=20n nfin=27
Msup sp upb out vdd pmos_lvt l=20n nfin=40
Mrun sp upb rep vss nmos_lvt l=20n nfin=26
Mrup sp up rep vdd pmos_lvt l=20n nfin=39
Msdn out dn sn vss nmos_slvt l=20n nfin=32
Msdp out dnb sn vdd pmos_lvt l=20n nfin=25
Mrdn rep dnb sn vss nmos_lvt l=20n nfin=36
Mrdp rep dn sn vdd pmos_lvt l=20n nfin=28

* charge-injection dummies on out
* Each has its drain on out and its gate on the antiphase drive, so it takes up channel
* charge of its switch at each edge. With out held they return their own charge over a
* cycle, and they move the net charge per overlap only through their load on cp_s2d.
* The fins were fitted with the down switches on the charge decks at the corners and at
* ss -40 C and ff 125 C 0.665 V, which leaves them at a quarter to two thirds of their switch.
* The source returns to out through 1 kohm (0.5 ps with the source side's charge). With
* drain and source on one node the operating-point search failed in the amplifier fault's
* preset deck at ff, and with 10 ohm one mismatch seed at ss settled 3% off on nbias.
Mcun out upb src_un vss nmos_slvt l=20n nfin=10
Mcup out up src_up vdd pmos_lvt l=20n nfin=9
Mcdn out dnb src_dn vss nmos_slvt l=20n nfin=22
Mcdp out dn src_dp vdd pmos_lvt l=20n nfin=10
Rcun src_un out {1k*rfac}
Rcup src_up out {1k*rfac}
Rcdn src_dn out {1k*rfac}
Rcdp src_dp out {1k*rfac}

* smoothing capacitor
* The series resistor puts a zero in the source-gate loop when this core serves as the reference branch.
Rsm rep sm {2k*rfac}
Csm sm vss {2p*cfac}

* wire load
Cw_ps1 ps1 vss {cwire*cfac}
Cw_ps2 ps2 vss {cwire*cfac}
Cw_ps3 ps3 vss {cwire*cfac}
Cw_ps4 ps4 vss {cwire*cfac}
Cw_ps5 ps5 vss {cwire*cfac}
Cw_sp sp vss {cwire*cfac}
Cw_ns1 ns1 vss {cwire*cfac}
Cw_ns2 ns2 vss {cwire*cfac}
Cw_ns3 ns3 vss {cwire*cfac}
Cw_ns4 ns4 vss {cwire*cfac}
Cw_ns5 ns5 vss {cwire*cfac}
Cw_ns6 ns6 vss {cwire*cfac}
Cw_ns7 ns7 vss {cwire*cfac}
Cw_sn sn vss {cwire*cfac}
Cw_sm sm vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
Cw_src_un src_un vss {cwire*cfac}
Cw_src_up src_up vss {cwire*cfac}
Cw_src_dn src_dn vss {cwire*cfac}
Cw_src_dp src_dp vss {cwire*cfac}
.ends cp_core
