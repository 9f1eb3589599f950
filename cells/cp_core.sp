* pump core: stacked sources, steering switches, smoothing capacitor
.subckt cp_core vdd vss up upb dn dnb pgate ngate rep out

* up source
* Nine-high, 600 fins each (5400 fins). Only the top drain moves when the switches steer.
* Its gate area is set by matching against the reference branch's copy (0.41% sigma at ff),
* since gm/ID is already near 24 at ff. A twelve-high 800-fin stack matched better but left
* the closed loop at tt without an operating point. At ss and 0.45 V the stack has about
* 0.18 V left, so it is shorter and wider than the down stack.
Mpu9 ps1 pgate vdd vdd pmos_lvt l=20n nfin=600
Mpu8 ps2 pgate ps1 vdd pmos_lvt l=20n nfin=600
Mpu7 ps3 pgate ps2 vdd pmos_lvt l=20n nfin=600
Mpu6 ps4 pgate ps3 vdd pmos_lvt l=20n nfin=600
Mpu5 ps5 pgate ps4 vdd pmos_lvt l=20n nfin=600
Mpu4 ps6 pgate ps5 vdd pmos_lvt l=20n nfin=600
Mpu3 ps7 pgate ps6 vdd pmos_lvt l=20n nfin=600
Mpu2 ps8 pgate ps7 vdd pmos_lvt l=20n nfin=600
Mpu1 sp pgate ps8 vdd pmos_lvt l=20n nfin=600

* down source
* Twelve-high, 300 fins each (3600 fins) on nbias, 0.43% sigma against its copy at ff.
* Both stacks have 2.25 times their earlier gate area at the same W/L, so Icp holds and the
* switch set below still meets the charge per overlap. A sixteen-high 400-fin stack, with
* its switches refit, left the ss loop's jitter window over its charge gate.
Mnd1 sn ngate ns1 vss nmos_lvt l=20n nfin=300
Mnd2 ns1 ngate ns2 vss nmos_lvt l=20n nfin=300
Mnd3 ns2 ngate ns3 vss nmos_lvt l=20n nfin=300
Mnd4 ns3 ngate ns4 vss nmos_lvt l=20n nfin=300
Mnd5 ns4 ngate ns5 vss nmos_lvt l=20n nfin=300
Mnd6 ns5 ngate ns6 vss nmos_lvt l=20n nfin=300
Mnd7 ns6 ngate ns7 vss nmos_lvt l=20n nfin=300
Mnd8 ns7 ngate ns8 vss nmos_lvt l=20n nfin=300
Mnd9 ns8 ngate ns9 vss nmos_lvt l=20n nfin=300
Mnd10 ns9 ngate ns10 vss nmos_lvt l=20n nfin=300
Mnd11 ns10 ngate ns11 vss nmos_lvt l=20n nfin=300
Mnd12 ns11 ngate vss vss nmos_lvt l=20n nfin=300

* steering switches
* The NMOS switches to out are SLVT. With LVT on every gate, all four devices of a pair
* are nearly off as the gates cross mid-rail, sp and sn swing by up to 0.18 V, and at ss
* that swing starves the down source at 0.25 V and the up source at 0.45 V. The fins were
* trimmed on the pump bench's charge decks, where one fin moves the net charge per overlap
* by up to 0.035 fC, so keep them as a set and check the charge whenever the sources
* change. There are no charge-injection dummies on out or rep, because every MOS form we
* tried gave singular matrices in the pump bench (doc/attempts/pump-charge-injection-caps.md).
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
Cw_ps6 ps6 vss {cwire*cfac}
Cw_ps7 ps7 vss {cwire*cfac}
Cw_ps8 ps8 vss {cwire*cfac}
Cw_sp sp vss {cwire*cfac}
Cw_ns1 ns1 vss {cwire*cfac}
Cw_ns2 ns2 vss {cwire*cfac}
Cw_ns3 ns3 vss {cwire*cfac}
Cw_ns4 ns4 vss {cwire*cfac}
Cw_ns5 ns5 vss {cwire*cfac}
Cw_ns6 ns6 vss {cwire*cfac}
Cw_ns7 ns7 vss {cwire*cfac}
Cw_ns8 ns8 vss {cwire*cfac}
Cw_ns9 ns9 vss {cwire*cfac}
Cw_ns10 ns10 vss {cwire*cfac}
Cw_ns11 ns11 vss {cwire*cfac}
Cw_sn sn vss {cwire*cfac}
Cw_sm sm vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends cp_core
