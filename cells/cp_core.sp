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
* by up to 0.035 fC, so keep them as a set. There are no charge-injection dummies on out
* or rep, because every MOS form we tried gave singular matrices in the pump bench
* (doc/attempts/pump-charge-injection-caps.md).
Msun sp up out vss nmos_slvt l=20n nfin=27
Msup sp upb out vdd pmos_lvt l=20n nfin=40
Mrun sp upb rep vss nmos_lvt l=20n nfin=26
Mrup sp up rep vdd pmos_lvt l=20n nfin=39
Msdn out dn sn vss nmos_slvt l=20n nfin=27
Msdp out dnb sn vdd pmos_lvt l=20n nfin=24
Mrdn rep dnb sn vss nmos_lvt l=20n nfin=36
Mrdp rep dn sn vdd pmos_lvt l=20n nfin=28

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
.ends cp_core
