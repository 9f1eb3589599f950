* beta-multiplier bias with start-up and mid-rail reference
.subckt bias vdd vss en nbias pbias vmid

* enable inverter
Mienp enb en vdd vdd pmos_lvt l=20n nfin=2    $ logic only
Mienn enb en vss vss nmos_lvt l=20n nfin=2

* beta-multiplier core
* Both branches run near 1.2 uA per fin, which keeps one NMOS and one PMOS gate drive inside 0.665 V at ss.
Mn1 ng ng vss vss nmos_lvt l=20n nfin=4       $ unit diode, about 5 uA
Mn2 pg ng ns vss nmos_lvt l=20n nfin=16       $ four units, sets delta Vgs across Rs
Rs ns vss {13k*rfac}
Mp1 ng pg vdd vdd pmos_lvt l=20n nfin=4       $ 1:1 mirror
Mp2 pg pg vdd vdd pmos_lvt l=20n nfin=4

* start-up
* The sense inverter is skewed low (1-fin RVT pull-up, 8-fin SLVT pull-down) so that it releases
* the kick once ng passes about 0.2 V. A six-high pull-up stack did the same but its nearly
* floating inner nodes upset the operating point.
Mstp sy ng vdd vdd pmos_rvt l=20n nfin=1      $ weak pull-up
Mstn sy ng vss vss nmos_slvt l=20n nfin=8     $ strong pull-down
Mkick pg sy sk vss nmos_lvt l=20n nfin=1      $ pulls the PMOS gates down while the core is off
Mken sk en vss vss nmos_lvt l=20n nfin=1

* disable clamps
Mclpn ng enb vss vss nmos_lvt l=20n nfin=2
Mclpp pg en vdd vdd pmos_lvt l=20n nfin=2

* nbias, 10 uA into a 2-fin NMOS diode
Mpo nbias pg vdd vdd pmos_lvt l=20n nfin=8    $ 2x the core current
Mnb nbias nbias vss vss nmos_lvt l=20n nfin=2

* pbias, 10 uA out of a 2-fin PMOS diode
Mno pbias ng vss vss nmos_lvt l=20n nfin=8    $ 2x the core current
Mpb pbias pbias vdd vdd pmos_lvt l=20n nfin=2

* mid-rail divider
* Thevenin resistance is 750 ohm so that the preset charges C1 in well under 100 ns.
Mvp vt enb vdd vdd pmos_lvt l=20n nfin=96     $ about 70 ohm, matched to the NMOS side
Rvt vt vmid {1.5k*rfac}
Rvb vmid vb {1.5k*rfac}
Mvn vb en vss vss nmos_lvt l=20n nfin=80

* wire load
Cw_enb enb vss {cwire*cfac}
Cw_ng ng vss {cwire*cfac}
Cw_pg pg vss {cwire*cfac}
Cw_ns ns vss {cwire*cfac}
Cw_sy sy vss {cwire*cfac}
Cw_sk sk vss {cwire*cfac}
Cw_nbias nbias vss {cwire*cfac}
Cw_pbias pbias vss {cwire*cfac}
Cw_vt vt vss {cwire*cfac}
Cw_vmid vmid vss {cwire*cfac}
Cw_vb vb vss {cwire*cfac}
.ends bias
