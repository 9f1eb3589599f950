* Lane front end: a half-size copy of a ring stage that the lane buffers read
.subckt lane_front vdd vss inp inn outp outn vctrl nbias b0 b1 b2 b3 b4
* The injection switch shorts ring stage 0's outputs, so their crossing in the
* injected cycle is set by the short, 3 to 4 ps early. Ring stage 1 integrates
* through the pulse and its crossing shows none, so every lane reads a copy of the
* ring stage that drives its phase, fed by the same pair, with the same bias, bank
* and load ratio. Its crossing then comes after the pulse at every band.

* main inverters, half the ring stage's
Mpn outn inp vdd vdd pmos_slvt l=40n nfin=28
Mnn outn inp foot vss nmos_slvt l=40n nfin=28
Mpp outp inn vdd vdd pmos_slvt l=40n nfin=28
Mnp outp inn foot vss nmos_slvt l=40n nfin=28

* keepers
* Weaker than the ring stage's share, because their offset moves the crossing like a
* latch's. At 10 fins phase_spacing at ss was 1.97 ps, at 6 fins 1.71 ps.
Mkpn outn outp vdd vdd pmos_slvt l=40n nfin=6
Mknn outn outp vss vss nmos_slvt l=40n nfin=6
Mkpp outp outn vdd vdd pmos_slvt l=40n nfin=6
Mknp outp outn vss vss nmos_slvt l=40n nfin=6

* footers, half the ring stage's
Mfix foot nbias vss vss nmos_lvt l=20n nfin=14
Mtune foot vctrl tune vss nmos_slvt l=20n nfin=5
Rtune tune vss {720*rfac}

* capacitor bank, half the ring stage's unit
Cp0 outp bp0 {0.95f*1*cfac}
Cp1 outp bp1 {0.95f*2*cfac}
Cp2 outp bp2 {0.95f*4*cfac}
Cp3 outp bp3 {0.95f*8*cfac}
Cp4 outp bp4 {0.95f*16*cfac}
Cn0 outn bn0 {0.95f*1*cfac}
Cn1 outn bn1 {0.95f*2*cfac}
Cn2 outn bn2 {0.95f*4*cfac}
Cn3 outn bn3 {0.95f*8*cfac}
Cn4 outn bn4 {0.95f*16*cfac}
Msp0 bp0 b0 vss vss nmos_lvt l=20n nfin=1
Msp1 bp1 b1 vss vss nmos_lvt l=20n nfin=2
Msp2 bp2 b2 vss vss nmos_lvt l=20n nfin=4
Msp3 bp3 b3 vss vss nmos_lvt l=20n nfin=8
Msp4 bp4 b4 vss vss nmos_lvt l=20n nfin=16
Msn0 bn0 b0 vss vss nmos_lvt l=20n nfin=1
Msn1 bn1 b1 vss vss nmos_lvt l=20n nfin=2
Msn2 bn2 b2 vss vss nmos_lvt l=20n nfin=4
Msn3 bn3 b3 vss vss nmos_lvt l=20n nfin=8
Msn4 bn4 b4 vss vss nmos_lvt l=20n nfin=16

* half of a ring stage's input as load
* The lane buffers alone leave the copy faster than the ring, and a copy fed by
* stage 0 would then cross inside the pulse.
Mlpn loadn outp vdd vdd pmos_slvt l=40n nfin=28
Mlnn loadn outp vss vss nmos_slvt l=40n nfin=28
Mlpp loadp outn vdd vdd pmos_slvt l=40n nfin=28
Mlnp loadp outn vss vss nmos_slvt l=40n nfin=28
Cloadn loadn vss {2f*cfac}
Cloadp loadp vss {2f*cfac}

* wire load
Cw_outp outp vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
Cw_foot foot vss {cwire*cfac}
Cw_tune tune vss {cwire*cfac}
Cw_bp0 bp0 vss {cwire*cfac}
Cw_bp1 bp1 vss {cwire*cfac}
Cw_bp2 bp2 vss {cwire*cfac}
Cw_bp3 bp3 vss {cwire*cfac}
Cw_bp4 bp4 vss {cwire*cfac}
Cw_bn0 bn0 vss {cwire*cfac}
Cw_bn1 bn1 vss {cwire*cfac}
Cw_bn2 bn2 vss {cwire*cfac}
Cw_bn3 bn3 vss {cwire*cfac}
Cw_bn4 bn4 vss {cwire*cfac}
Cw_loadn loadn vss {cwire*cfac}
Cw_loadp loadp vss {cwire*cfac}
.ends lane_front
