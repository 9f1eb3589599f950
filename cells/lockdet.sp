* Phase check of the gated edges
.subckt lockdet vdd vss ref fb refd fbd phase_ok

* Flop a samples fb at refd and flop b samples ref at fbd, both T/8 after
* their own edge, so phase_ok is high only while fb lies within T/8 of ref.
* The flops are static because they are clocked once per reference cycle
* and must hold through 4 ns at 125 C. Every device is one fin, because the
* gated pulses are 100 ps or more wide and setup is T/8 (31 ps at 4 GHz).
* The feedback inverters are long so the pass gates overwrite them easily.

* flop a
Mpca1 cba refd vdd vdd pmos_lvt l=20n nfin=1
Mnca1 cba refd vss vss nmos_lvt l=20n nfin=1
Mpca2 cia cba vdd vdd pmos_lvt l=20n nfin=1
Mnca2 cia cba vss vss nmos_lvt l=20n nfin=1
Mnta1 m1a cba fb vss nmos_lvt l=20n nfin=1
Mpta1 m1a cia fb vdd pmos_lvt l=20n nfin=1
Mpma m2a m1a vdd vdd pmos_lvt l=20n nfin=1
Mnma m2a m1a vss vss nmos_lvt l=20n nfin=1
Mpfa1 mfa m2a vdd vdd pmos_lvt l=40n nfin=1
Mnfa1 mfa m2a vss vss nmos_lvt l=40n nfin=1
Mnta2 m1a cia mfa vss nmos_lvt l=20n nfin=1
Mpta2 m1a cba mfa vdd pmos_lvt l=20n nfin=1
Mnta3 s1a cia m2a vss nmos_lvt l=20n nfin=1
Mpta3 s1a cba m2a vdd pmos_lvt l=20n nfin=1
Mpsa qa s1a vdd vdd pmos_lvt l=20n nfin=1
Mnsa qa s1a vss vss nmos_lvt l=20n nfin=1
Mpfa2 sfa qa vdd vdd pmos_lvt l=40n nfin=1
Mnfa2 sfa qa vss vss nmos_lvt l=40n nfin=1
Mnta4 s1a cba sfa vss nmos_lvt l=20n nfin=1
Mpta4 s1a cia sfa vdd pmos_lvt l=20n nfin=1

* flop b
Mpcb1 cbb fbd vdd vdd pmos_lvt l=20n nfin=1
Mncb1 cbb fbd vss vss nmos_lvt l=20n nfin=1
Mpcb2 cib cbb vdd vdd pmos_lvt l=20n nfin=1
Mncb2 cib cbb vss vss nmos_lvt l=20n nfin=1
Mntb1 m1b cbb ref vss nmos_lvt l=20n nfin=1
Mptb1 m1b cib ref vdd pmos_lvt l=20n nfin=1
Mpmb m2b m1b vdd vdd pmos_lvt l=20n nfin=1
Mnmb m2b m1b vss vss nmos_lvt l=20n nfin=1
Mpfb1 mfb m2b vdd vdd pmos_lvt l=40n nfin=1
Mnfb1 mfb m2b vss vss nmos_lvt l=40n nfin=1
Mntb2 m1b cib mfb vss nmos_lvt l=20n nfin=1
Mptb2 m1b cbb mfb vdd pmos_lvt l=20n nfin=1
Mntb3 s1b cib m2b vss nmos_lvt l=20n nfin=1
Mptb3 s1b cbb m2b vdd pmos_lvt l=20n nfin=1
Mpsb qb s1b vdd vdd pmos_lvt l=20n nfin=1
Mnsb qb s1b vss vss nmos_lvt l=20n nfin=1
Mpfb2 sfb qb vdd vdd pmos_lvt l=40n nfin=1
Mnfb2 sfb qb vss vss nmos_lvt l=40n nfin=1
Mntb4 s1b cbb sfb vss nmos_lvt l=20n nfin=1
Mptb4 s1b cib sfb vdd pmos_lvt l=20n nfin=1

* phase_ok = qa AND qb
Mpn1 ok_b qa vdd vdd pmos_lvt l=20n nfin=1
Mpn2 ok_b qb vdd vdd pmos_lvt l=20n nfin=1
Mnn1 ok_b qa nn vss nmos_lvt l=20n nfin=2
Mnn2 nn qb vss vss nmos_lvt l=20n nfin=2
Mpo phase_ok ok_b vdd vdd pmos_lvt l=20n nfin=2
Mno phase_ok ok_b vss vss nmos_lvt l=20n nfin=2

Cw_cba cba vss {cwire*cfac}
Cw_cia cia vss {cwire*cfac}
Cw_m1a m1a vss {cwire*cfac}
Cw_m2a m2a vss {cwire*cfac}
Cw_mfa mfa vss {cwire*cfac}
Cw_s1a s1a vss {cwire*cfac}
Cw_qa qa vss {cwire*cfac}
Cw_sfa sfa vss {cwire*cfac}
Cw_cbb cbb vss {cwire*cfac}
Cw_cib cib vss {cwire*cfac}
Cw_m1b m1b vss {cwire*cfac}
Cw_m2b m2b vss {cwire*cfac}
Cw_mfb mfb vss {cwire*cfac}
Cw_s1b s1b vss {cwire*cfac}
Cw_qb qb vss {cwire*cfac}
Cw_sfb sfb vss {cwire*cfac}
Cw_ok_b ok_b vss {cwire*cfac}
Cw_nn nn vss {cwire*cfac}
Cw_phase_ok phase_ok vss {cwire*cfac}
.ends lockdet
