* NAND tri-state PFD
.subckt pfd vdd vss ref fb up dn

* Each side arms while its input is low and fires on the rising edge. The
* reset holds fire off and clears arm and q together, and it lasts until q
* has fallen, so an input that is still high afterwards cannot fire again.
* NAND pull-downs have two fins against one in the pull-ups to balance the
* series stack. Gates off the reset loop are minimum, since the rate is one
* edge per reference cycle.
* The qb NAND pulls down through four fins and its reset pull-up has two: with
* two fins the lagging side's qb was still at 200 to 340 mV when the reset came,
* so that side reset early and the charge gain through zero was 14 to 16% over
* Icp. Four fins bring qb down within the pulse on both sides.

* reference side
Mpiu refb ref vdd vdd pmos_lvt l=20n nfin=1
Mniu refb ref vss vss nmos_lvt l=20n nfin=1
Mpsua set_u refb vdd vdd pmos_lvt l=20n nfin=1
Mpsub set_u rstb vdd vdd pmos_lvt l=20n nfin=1
Mnsua set_u refb xsu vss nmos_lvt l=20n nfin=2
Mnsub xsu rstb vss vss nmos_lvt l=20n nfin=2
Mpmua arm_u set_u vdd vdd pmos_lvt l=20n nfin=1
Mpmub arm_u armb_u vdd vdd pmos_lvt l=20n nfin=1
Mnmua arm_u set_u xmu vss nmos_lvt l=20n nfin=2
Mnmub xmu armb_u vss vss nmos_lvt l=20n nfin=2
Mpkua armb_u arm_u vdd vdd pmos_lvt l=20n nfin=1
Mpkub armb_u rstb vdd vdd pmos_lvt l=20n nfin=1
Mnkua armb_u arm_u xku vss nmos_lvt l=20n nfin=2
Mnkub xku rstb vss vss nmos_lvt l=20n nfin=2
Mpeua fire_u ref vdd vdd pmos_lvt l=20n nfin=1
Mpeub fire_u arm_u vdd vdd pmos_lvt l=20n nfin=1
Mpeuc fire_u rstb vdd vdd pmos_lvt l=20n nfin=1
Mneua fire_u ref xeu vss nmos_lvt l=20n nfin=3
Mneub xeu arm_u yeu vss nmos_lvt l=20n nfin=3
Mneuc yeu rstb vss vss nmos_lvt l=20n nfin=3
Mpqua qu fire_u vdd vdd pmos_lvt l=20n nfin=2
Mpqub qu qbu vdd vdd pmos_lvt l=20n nfin=2
Mnqua qu fire_u xqu vss nmos_lvt l=20n nfin=3
Mnqub xqu qbu vss vss nmos_lvt l=20n nfin=3
Mpcua qbu qu vdd vdd pmos_lvt l=20n nfin=1
Mpcub qbu rstb vdd vdd pmos_lvt l=20n nfin=2
Mncua qbu qu xcu vss nmos_lvt l=20n nfin=4
Mncub xcu rstb vss vss nmos_lvt l=20n nfin=4
Mpou1 qnu qu vdd vdd pmos_lvt l=20n nfin=1
Mnou1 qnu qu vss vss nmos_lvt l=20n nfin=1
Mpou2 up qnu vdd vdd pmos_lvt l=20n nfin=3
Mnou2 up qnu vss vss nmos_lvt l=20n nfin=3

* feedback side
Mpid fbb fb vdd vdd pmos_lvt l=20n nfin=1
Mnid fbb fb vss vss nmos_lvt l=20n nfin=1
Mpsda set_d fbb vdd vdd pmos_lvt l=20n nfin=1
Mpsdb set_d rstb vdd vdd pmos_lvt l=20n nfin=1
Mnsda set_d fbb xsd vss nmos_lvt l=20n nfin=2
Mnsdb xsd rstb vss vss nmos_lvt l=20n nfin=2
Mpmda arm_d set_d vdd vdd pmos_lvt l=20n nfin=1
Mpmdb arm_d armb_d vdd vdd pmos_lvt l=20n nfin=1
Mnmda arm_d set_d xmd vss nmos_lvt l=20n nfin=2
Mnmdb xmd armb_d vss vss nmos_lvt l=20n nfin=2
Mpkda armb_d arm_d vdd vdd pmos_lvt l=20n nfin=1
Mpkdb armb_d rstb vdd vdd pmos_lvt l=20n nfin=1
Mnkda armb_d arm_d xkd vss nmos_lvt l=20n nfin=2
Mnkdb xkd rstb vss vss nmos_lvt l=20n nfin=2
Mpeda fire_d fb vdd vdd pmos_lvt l=20n nfin=1
Mpedb fire_d arm_d vdd vdd pmos_lvt l=20n nfin=1
Mpedc fire_d rstb vdd vdd pmos_lvt l=20n nfin=1
Mneda fire_d fb xed vss nmos_lvt l=20n nfin=3
Mnedb xed arm_d yed vss nmos_lvt l=20n nfin=3
Mnedc yed rstb vss vss nmos_lvt l=20n nfin=3
Mpqda qd fire_d vdd vdd pmos_lvt l=20n nfin=2
Mpqdb qd qbd vdd vdd pmos_lvt l=20n nfin=2
Mnqda qd fire_d xqd vss nmos_lvt l=20n nfin=3
Mnqdb xqd qbd vss vss nmos_lvt l=20n nfin=3
Mpcda qbd qd vdd vdd pmos_lvt l=20n nfin=1
Mpcdb qbd rstb vdd vdd pmos_lvt l=20n nfin=2
Mncda qbd qd xcd vss nmos_lvt l=20n nfin=4
Mncdb xcd rstb vss vss nmos_lvt l=20n nfin=4
Mpod1 qnd qd vdd vdd pmos_lvt l=20n nfin=1
Mnod1 qnd qd vss vss nmos_lvt l=20n nfin=1
Mpod2 dn qnd vdd vdd pmos_lvt l=20n nfin=3
Mnod2 dn qnd vss vss nmos_lvt l=20n nfin=3

* reset
* The reset delay is the loop itself (this NAND, fire or qb, then q), with
* no added inverters. It gives up and dn pulses of 35 ps at tt, 48 ps at ss
* and 27 ps at ff in lock, long enough for the pump switches to turn fully on.
* A four-inverter delay here gave 64 ps at tt. The q latch and this NAND are
* upsized because they carry the loop.
Mpra rstb qu vdd vdd pmos_lvt l=20n nfin=3
Mprb rstb qd vdd vdd pmos_lvt l=20n nfin=3
Mnra rstb qu xr vss nmos_lvt l=20n nfin=5
Mnrb xr qd vss vss nmos_lvt l=20n nfin=5

Cw_refb refb vss {cwire*cfac}
Cw_set_u set_u vss {cwire*cfac}
Cw_xsu xsu vss {cwire*cfac}
Cw_arm_u arm_u vss {cwire*cfac}
Cw_xmu xmu vss {cwire*cfac}
Cw_armb_u armb_u vss {cwire*cfac}
Cw_xku xku vss {cwire*cfac}
Cw_fire_u fire_u vss {cwire*cfac}
Cw_xeu xeu vss {cwire*cfac}
Cw_yeu yeu vss {cwire*cfac}
Cw_qu qu vss {cwire*cfac}
Cw_xqu xqu vss {cwire*cfac}
Cw_qbu qbu vss {cwire*cfac}
Cw_xcu xcu vss {cwire*cfac}
Cw_qnu qnu vss {cwire*cfac}
Cw_up up vss {cwire*cfac}
Cw_fbb fbb vss {cwire*cfac}
Cw_set_d set_d vss {cwire*cfac}
Cw_xsd xsd vss {cwire*cfac}
Cw_arm_d arm_d vss {cwire*cfac}
Cw_xmd xmd vss {cwire*cfac}
Cw_armb_d armb_d vss {cwire*cfac}
Cw_xkd xkd vss {cwire*cfac}
Cw_fire_d fire_d vss {cwire*cfac}
Cw_xed xed vss {cwire*cfac}
Cw_yed yed vss {cwire*cfac}
Cw_qd qd vss {cwire*cfac}
Cw_xqd xqd vss {cwire*cfac}
Cw_qbd qbd vss {cwire*cfac}
Cw_xcd xcd vss {cwire*cfac}
Cw_qnd qnd vss {cwire*cfac}
Cw_dn dn vss {cwire*cfac}
Cw_xr xr vss {cwire*cfac}
Cw_rstb rstb vss {cwire*cfac}
.ends pfd
