* ring nbias low-pass, bypassed while preset is high
.subckt nbias_filter vss nbias nbias_f preset

* low-pass, 2.5 MHz at tt with the bias's own 2.5 kohm
* The cap is kept small because the bias charges it at start-up through that same
* 2.5 kohm. Rf's 4kTR is half the bias noise, but the folded noise goes as the noise
* times the corner squared, and 10 kohm with 5 pF leaves less of it than 5 kohm with 10 pF.
Rf nbias nbias_f {10k*rfac}
Cf nbias_f vss {5p*cfac}

* bypass
* Preset covers the bias wait and the band search, and shorting Rf there cuts the
* settling from the start-up to that of the bias's own output resistance into Cf.
Msw nbias preset nbias_f vss nmos_slvt l=20n nfin=16

* wire load
Cw_nbias_f nbias_f vss {cwire*cfac}
.ends nbias_filter
