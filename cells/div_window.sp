* Edge window and count hold for div16
.subckt div_window vdd vss clk wclk en q0 q1 q2 q3 d0 win

* clock inverter, minimum size to keep the tap-buffer load small
* The window is clocked from tap1 while the count runs on tap0. An idle copy of
* the inverter sits on clk so that both taps carry the same load.
Mpc clkb wclk vdd vdd pmos_lvt l=20n nfin=1
Mnc clkb wclk vss vss nmos_lvt l=20n nfin=1
Mpi idle clk vdd vdd pmos_lvt l=20n nfin=1
Mni idle clk vss vss nmos_lvt l=20n nfin=1

* decode of count 0001, gated by en
* 0001 is entered from 0000 by bit 0 alone and no ripple passes through it,
* so a late upper bit can never fake the window.
Mpa0 sel_b q0 vdd vdd pmos_lvt l=20n nfin=1
Mpa1 sel_b en vdd vdd pmos_lvt l=20n nfin=1
Mna0 sel_b q0 na vss nmos_lvt l=20n nfin=1
Mna1 na en vss vss nmos_lvt l=20n nfin=1
Mps0 ps1 sel_b vdd vdd pmos_lvt l=20n nfin=2
Mps1 ps2 q1 ps1 vdd pmos_lvt l=20n nfin=2
Mps2 ps3 q2 ps2 vdd pmos_lvt l=20n nfin=2
Mps3 sel q3 ps3 vdd pmos_lvt l=20n nfin=2
Mns0 sel sel_b vss vss nmos_lvt l=20n nfin=1
Mns1 sel q1 vss vss nmos_lvt l=20n nfin=1
Mns2 sel q2 vss vss nmos_lvt l=20n nfin=1
Mns3 sel q3 vss vss nmos_lvt l=20n nfin=1

* hold at zero while en is low
* z is high only with en low and bits 3..1 clear, then d0 stays low and the
* count parks at 0000. With en high d0 is simply the inverse of q0.
Mpz0 pz1 en vdd vdd pmos_lvt l=20n nfin=2
Mpz1 pz2 q1 pz1 vdd pmos_lvt l=20n nfin=2
Mpz2 pz3 q2 pz2 vdd pmos_lvt l=20n nfin=2
Mpz3 z q3 pz3 vdd pmos_lvt l=20n nfin=2
Mnz0 z en vss vss nmos_lvt l=20n nfin=1
Mnz1 z q1 vss vss nmos_lvt l=20n nfin=1
Mnz2 z q2 vss vss nmos_lvt l=20n nfin=1
Mnz3 z q3 vss vss nmos_lvt l=20n nfin=1
Mpd0 pd z vdd vdd pmos_lvt l=20n nfin=4
Mpd1 d0 q0 pd vdd pmos_lvt l=20n nfin=4
Mnd0 d0 q0 vss vss nmos_lvt l=20n nfin=2
Mnd1 d0 z vss vss nmos_lvt l=20n nfin=2

* retime on the falling edge of wclk
* ph1 falls T/8 after ph0, so win moves one flop delay after ph1 has fallen and,
* while that delay stays under about 0.32 T, before ph0 rises again. Both ends
* scale with the period, so no fixed delay is needed.
Mp1 n1 sel vdd vdd pmos_lvt l=20n nfin=2
Mp2 s1 clkb n1 vdd pmos_lvt l=20n nfin=2
Mn1 s1 sel vss vss nmos_lvt l=20n nfin=1
Mp3 s2 clkb vdd vdd pmos_lvt l=20n nfin=2
Mn2 s2 s1 n2 vss nmos_lvt l=20n nfin=2
Mn3 n2 clkb vss vss nmos_lvt l=20n nfin=2
Mp4 wb s2 vdd vdd pmos_lvt l=20n nfin=2
Mn4 wb clkb n3 vss nmos_lvt l=20n nfin=1
Mn5 n3 s2 vss vss nmos_lvt l=20n nfin=1

* output driver, two edge-gate enables
Mpo win wb vdd vdd pmos_lvt l=20n nfin=3
Mno win wb vss vss nmos_lvt l=20n nfin=3

Cw_clkb clkb vss {cwire*cfac}
Cw_idle idle vss {cwire*cfac}
Cw_sel_b sel_b vss {cwire*cfac}
Cw_na na vss {cwire*cfac}
Cw_ps1 ps1 vss {cwire*cfac}
Cw_ps2 ps2 vss {cwire*cfac}
Cw_ps3 ps3 vss {cwire*cfac}
Cw_sel sel vss {cwire*cfac}
Cw_pz1 pz1 vss {cwire*cfac}
Cw_pz2 pz2 vss {cwire*cfac}
Cw_pz3 pz3 vss {cwire*cfac}
Cw_z z vss {cwire*cfac}
Cw_pd pd vss {cwire*cfac}
Cw_d0 d0 vss {cwire*cfac}
Cw_n1 n1 vss {cwire*cfac}
Cw_s1 s1 vss {cwire*cfac}
Cw_s2 s2 vss {cwire*cfac}
Cw_n2 n2 vss {cwire*cfac}
Cw_wb wb vss {cwire*cfac}
Cw_n3 n3 vss {cwire*cfac}
Cw_win win vss {cwire*cfac}
.ends div_window
