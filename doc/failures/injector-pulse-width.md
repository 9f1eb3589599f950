# Injector pulse too wide

The first pulse gate switched at about mid-rail and made a pulse 1.6 to 1.8 slots (T/8) wide, with β up to 0.51 at 3.2 GHz.
The ring's edges are not symmetric: the PMOS-driven rise of q3 crosses mid-rail 5 to 7 ps before the differential crossing, and the starved fall of qn4 crosses it 6 to 9 ps after.
A gate at mid-rail therefore opened early and closed late.
We raised the gate threshold (16-fin pull-ups against a three-high stack of 8-fin devices), which brings the width back to about one replica delay.

A smaller switch was tried afterwards to bring beta under 0.45. With 8 fins in
place of 12, the pfd bench at tt gave beta 0.37, 0.47 and 0.46 at bands 0, 16
and 31, but the switch's own null shift grew from -0.04 to -1.28 ps at band 16
(x_null, against a 0.8 ps budget) and dtau_ps_max from 2.3 to 2.9 ps. We kept
12 fins. Beta has to come down through the pulse width instead.
