# The ring's frequency depends on the step cap

At tt, band 11 and 368.7 mV, the ring deck gives 4.00210 GHz with a 3 ps step cap
and 4.00475 GHz with 1.25 ps, 0.066% apart. From 2 ps to 1.25 ps the shift is
0.9 MHz at tt, 0.7 MHz at ss and 1.1 MHz at ff. At a local Kvco of 3.7 GHz/V that is
0.7 mV of vctrl. An equilibrium found by probes at 3 ps would therefore start the
closed run at 1.25 ps about 2.6 ps a cycle away from lock, which settles as a
5 ps offset and about 0.5 fC of net pump charge a cycle, ten times the charge
allowed for a jitter reading.

The loop bench now runs only its first probe (beta, settled offset and a first
charge) on the coarse cap. It measures the step's frequency shift on the ring
alone at the probe's vctrl, moves that probe's point by the shift, and runs the
later probes and the closed run at 1.25 ps, so the secant and the closed run see
the same ring.
