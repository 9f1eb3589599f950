* pump front end: single-ended to differential with enable
.subckt cp_s2d vdd vss in en out outb

* gate with enable
Mgp1 a in vdd vdd pmos_lvt l=20n nfin=2
Mgp2 a en vdd vdd pmos_lvt l=20n nfin=2
Mgn1 a in gx vss nmos_lvt l=20n nfin=4        $ series pair doubled to match the pull-up
Mgn2 gx en vss vss nmos_lvt l=20n nfin=4

* true branch, one inverter
Mtp t a vdd vdd pmos_lvt l=20n nfin=2
Mtn t a vss vss nmos_lvt l=20n nfin=2

* complement branch, always-on transmission gate
* The gate stands in for the inverter of the other branch, so both edges reach the latch together.
Mcn c vdd a vss nmos_lvt l=20n nfin=2
Mcp c vss a vdd pmos_lvt l=20n nfin=2

* latch, pulls the crossing to mid-rail
Mlp1 t c vdd vdd pmos_lvt l=20n nfin=1        $ weak, half the branch drive
Mln1 t c vss vss nmos_lvt l=20n nfin=1
Mlp2 c t vdd vdd pmos_lvt l=20n nfin=1
Mln2 c t vss vss nmos_lvt l=20n nfin=1

* output drivers
* Kept at 3 fins on purpose. Sharper edges on the 3 to 4 fF of switch gates raise the
* net charge per overlap (at tt and 0.25 V, 6 fins gave -0.17 fC and 3 fins -0.02 fC).
Mop out c vdd vdd pmos_lvt l=20n nfin=3
Mon out c vss vss nmos_lvt l=20n nfin=3
Mobp outb t vdd vdd pmos_lvt l=20n nfin=3
Mobn outb t vss vss nmos_lvt l=20n nfin=3

* wire load
Cw_a a vss {cwire*cfac}
Cw_gx gx vss {cwire*cfac}
Cw_t t vss {cwire*cfac}
Cw_c c vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
Cw_outb outb vss {cwire*cfac}
.ends cp_s2d
