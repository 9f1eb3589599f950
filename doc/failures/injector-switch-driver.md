# Injector pulse at ss

With the running edge (see the note on the pfd bench's first edge), the landed
injector gave a 15.7 ps pulse at ss, band 4, that peaked at 562 to 588 mV, and β
0.10. The gate's three-high LVT stack could not pull `pulse_n` low inside the 23 ps
window between q3 rising and qn4 falling. `pulse_n` only dipped to about 0.26 V, so
the 4/3-fin drivers never reached the rail.

A pre-driver pair of inverters ahead of stronger drivers reached the rail, but it
put the pulse centre 7 to 12 ps after `refc` at ss, because the polarity needs two
inverters more after the NAND gate. We dropped it. The gate is now the pre-driver:
it is about twice its first size with an SLVT stack, the drivers are SLVT with the
pull-up twice the pull-down, so a shallow dip of `pulse_n` still turns them nearly fully (93 to 96% of VDD at ss),
and the bank on `pulse_n` grew to 0.6 fF a unit to keep the centre on `refc` up to
band 30 at ff.

β at tt and ff stays near 0.5 to 0.6 whatever the width; the attempts and the
reason are in the attempts on injection strength.
