* second-order loop filter with preset
.subckt lpf vss vctrl vmid preset presetb

* filter
* Sized from the loop bench's Kvco of 3.6 to 3.7 GHz/V and Icp of 100 uA: 5 MHz crossover
* at tt, zero a quarter of it and pole four times it, about 60 degrees of margin.
R1 vctrl c1 {1.35k*rfac}
C1 c1 vss {95p*cfac}
C2 vctrl vss {6p*cfac}

* preset gates
* A second gate on the C1 node bypasses R1, so the preset settles C1 through the switch alone.
* The filter has no supply pin, so the PMOS bodies sit on vmid, which keeps their junctions near zero bias.
Mpvn vctrl preset vmid vss nmos_lvt l=20n nfin=32
Mpvp vctrl presetb vmid vmid pmos_lvt l=20n nfin=32
Mpcn c1 preset vmid vss nmos_lvt l=20n nfin=64
Mpcp c1 presetb vmid vmid pmos_lvt l=20n nfin=64

* wire load
Cw_c1 c1 vss {cwire*cfac}
.ends lpf
