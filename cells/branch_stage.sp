* Ring stage copy for the injector branches, with a stacked fixed footer
.subckt branch_stage vdd vss inp inn outp outn vctrl nbias b0 b1 b2 b3 b4 inj
* bank unit 1.9 fF, written out because a .param inside the subcircuit breaks when the
* cell is inlined twice (once listed, once as the injector's child)

* main inverters
* Twice the minimum length for flicker noise. The width also adds capacitance that
* cfac does not scale, which keeps the band step at ss close to that at ff.
Mpn outn inp vdd vdd pmos_slvt l=40n nfin=56
Mnn outn inp foot vss nmos_slvt l=40n nfin=56
Mpp outp inn vdd vdd pmos_slvt l=40n nfin=56
Mnp outp inn foot vss nmos_slvt l=40n nfin=56

* keepers at about a third of the main drive, so they cannot hold the ring
Mkpn outn outp vdd vdd pmos_slvt l=40n nfin=20
Mknn outn outp vss vss nmos_slvt l=40n nfin=20
Mkpp outp outn vdd vdd pmos_slvt l=40n nfin=20
Mknp outp outn vss vss nmos_slvt l=40n nfin=20

* fixed footer, two 53-fin devices in series in place of the ring's 28-fin Mfix
* Mfix gave most of the mismatch between the branches after the replica split. Two
* 56-fin devices gave a lone edge 4% faster than the ring stage, so the fins are set
* for the pulse width that ring stages in the branches give (54.75 ps at ss, band 16).
Mfix1 foot nbias fix vss nmos_lvt l=20n nfin=53
Mfix2 fix nbias vss vss nmos_lvt l=20n nfin=53

* tuning footer, about 18% of frequency over 0.25 to 0.45 V at tt
* The source resistor keeps the local slope within 2:1 across the window.
Mtune foot vctrl tune vss nmos_slvt l=20n nfin=10
Rtune tune vss {360*rfac}

* capacitor bank, bit high adds capacitance
* Cu is set so that band 31 at 0.25 V stays below 3.05 GHz at ff.
Cp0 outp bp0 {1.9f*1*cfac}
Cp1 outp bp1 {1.9f*2*cfac}
Cp2 outp bp2 {1.9f*4*cfac}
Cp3 outp bp3 {1.9f*8*cfac}
Cp4 outp bp4 {1.9f*16*cfac}
Cn0 outn bn0 {1.9f*1*cfac}
Cn1 outn bn1 {1.9f*2*cfac}
Cn2 outn bn2 {1.9f*4*cfac}
Cn3 outn bn3 {1.9f*8*cfac}
Cn4 outn bn4 {1.9f*16*cfac}

* bank switches, 2 fins per Cu for a switch RC of a few ps
Msp0 bp0 b0 vss vss nmos_lvt l=20n nfin=2
Msp1 bp1 b1 vss vss nmos_lvt l=20n nfin=4
Msp2 bp2 b2 vss vss nmos_lvt l=20n nfin=8
Msp3 bp3 b3 vss vss nmos_lvt l=20n nfin=16
Msp4 bp4 b4 vss vss nmos_lvt l=20n nfin=32
Msn0 bn0 b0 vss vss nmos_lvt l=20n nfin=2
Msn1 bn1 b1 vss vss nmos_lvt l=20n nfin=4
Msn2 bn2 b2 vss vss nmos_lvt l=20n nfin=8
Msn3 bn3 b3 vss vss nmos_lvt l=20n nfin=16
Msn4 bn4 b4 vss vss nmos_lvt l=20n nfin=32

* injection switch, wide for a strong pull, driven on stage 0 only
Minj outp inj outn vss nmos_slvt l=20n nfin=12

* wire load
Cw_outp outp vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
Cw_foot foot vss {cwire*cfac}
Cw_fix fix vss {cwire*cfac}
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
.ends branch_stage
