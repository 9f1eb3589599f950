* beta-multiplier bias with start-up and mid-rail reference
.subckt bias vdd vss en nbias pbias vmid

* enable inverter
Mienp enb en vdd vdd pmos_lvt l=20n nfin=2    $ logic only
Mienn enb en vss vss nmos_lvt l=20n nfin=2

* beta-multiplier core
* Both branches run near 1.2 uA per fin, which keeps one NMOS and one PMOS gate drive inside 0.665 V at ss.
* Every device here and in the output mirrors is four times the size the current needs, because
* the pump's Icp follows their threshold offsets and the mismatch run missed 3% at ss with 4 fins.
Mn1 ng ng vss vss nmos_lvt l=20n nfin=16       $ unit diode, about 20 uA
Mn2 pg ng ns vss nmos_lvt l=20n nfin=64       $ four units, sets delta Vgs across Rs
Rs ns vss {3.25k*rfac}
Mp1 ng pg vdd vdd pmos_lvt l=20n nfin=16       $ 1:1 mirror
Mp2 pg pg vdd vdd pmos_lvt l=20n nfin=16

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

* nbias, 40 uA into an 8-fin NMOS diode
Mpo nbias pg vdd vdd pmos_lvt l=20n nfin=32    $ 2x the core current
Mnb nbias nbias vss vss nmos_lvt l=20n nfin=8

* pbias, 40 uA out of an 8-fin PMOS diode
Mno pbias ng vss vss nmos_lvt l=20n nfin=32    $ 2x the core current
Mpb pbias pbias vdd vdd pmos_lvt l=20n nfin=8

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
