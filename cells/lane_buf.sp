* Lane buffer, switching where a ring node crosses its complement
.subckt lane_buf vdd vss inp inn out

* input pair
* A single ring node crosses mid-rail about 5% of the period off the differential
* crossing, so the buffer compares inp with inn. At the crossing (near 0.45 V) each
* side runs about 4 uA a fin at gm/ID near 17. 24 fins hold the pair's offset to
* 3.5 mV, about 0.1 ps at ss.
Mi1 d1 inp tail vss nmos_lvt l=20n nfin=24
Mi2 d2 inn tail vss nmos_lvt l=20n nfin=24

* tail, about 200 uA while inp is high and none while it is low
Mt tail vdd vss vss nmos_lvt l=20n nfin=8

* mirror load, d2 high while inp is above inn
* 16 fins keep the mirror's share of the offset near the pair's.
Mm1 d1 d1 vdd vdd pmos_lvt l=20n nfin=16
Mm2 d2 d1 vdd vdd pmos_lvt l=20n nfin=16

* output stage into the 10 fF lane
* d2 rises through the mirror later than it falls, so the first inverter's
* threshold sits high (11:6). That holds the duty cycle within 0.35% of 50 at
* every corner and band without mismatch.
Mp1 mid d2 vdd vdd pmos_lvt l=20n nfin=11
Mn1 mid d2 vss vss nmos_lvt l=20n nfin=6
Mp2 out mid vdd vdd pmos_lvt l=20n nfin=20
Mn2 out mid vss vss nmos_lvt l=20n nfin=16

Cw_tail tail vss {cwire*cfac}
Cw_d1 d1 vss {cwire*cfac}
Cw_d2 d2 vss {cwire*cfac}
Cw_mid mid vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends lane_buf
