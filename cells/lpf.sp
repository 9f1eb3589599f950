* second-order loop filter with preset
.subckt lpf vss vctrl vmid preset presetb

* filter
R1 vctrl c1 {4.2k*rfac}
C1 c1 vss {30p*cfac}
C2 vctrl vss {2.5p*cfac}

* preset gates
* A second gate on the C1 node bypasses R1, so the preset settles C1 in about 40 ns instead of 130 ns.
* The filter has no supply pin, so the PMOS bodies sit on vmid, which keeps their junctions near zero bias.
Mpvn vctrl preset vmid vss nmos_lvt l=20n nfin=32
Mpvp vctrl presetb vmid vmid pmos_lvt l=20n nfin=32
Mpcn c1 preset vmid vss nmos_lvt l=20n nfin=64
Mpcp c1 presetb vmid vmid pmos_lvt l=20n nfin=64

* wire load
Cw_c1 c1 vss {cwire*cfac}
.ends lpf
