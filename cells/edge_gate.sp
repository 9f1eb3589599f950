* Edge gate, out = in AND en
.subckt edge_gate vdd vss in en out

* in sits next to the output so its delay does not depend on how long en has
* been high. Three-fin series pull-downs match the two-fin pull-ups.
Mpa nb in vdd vdd pmos_lvt l=20n nfin=2
Mpb nb en vdd vdd pmos_lvt l=20n nfin=2
Mna nb in mid vss nmos_lvt l=20n nfin=3
Mnb mid en vss vss nmos_lvt l=20n nfin=3

* output driver, a PFD input and a lockdet input
Mp out nb vdd vdd pmos_lvt l=20n nfin=4
Mn out nb vss vss nmos_lvt l=20n nfin=3

Cw_nb nb vss {cwire*cfac}
Cw_mid mid vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends edge_gate
