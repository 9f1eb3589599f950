# Osc bench stalls at ff with the differential lane buffers

The osc sweep caps its time step at 6 ps, and at 50 steps a cycle the slow bands run at that cap. With the new lane buffers (`lane_buf`) in place of `phase_buf`, the sweep at ff (`build/signoff/lanes_osc_ff`, 0.15 fF, schematic) stopped with "Timestep too small" in ten of its 83 runs: bands 28, 30 and 31 at 0.45 V, bands 21, 23, 24 and 25 at 0.25 V, and band 31 at 0.36, 0.44 and 0.46 V. Each time the step fell to about 7e-24 s, 80 to 660 ps into the run, and ngspice named `xbias.enb`, a static node. The same sweep at ss and tt finished.

## Cause

This is the collapse of long steps described in the note on the loop bench's step collapse, whose cause is still not found. The node named is only where the failed Newton iteration was largest. The lane buffer adds nodes that are driven hard on one edge and left nearly floating on the other (the mirror diode turns off while inp is low), which is the kind of node that note suspects.

## Fix

The cap is 4 ps. In single runs cut from the ff sweep, band 31 at 0.46 V stalled at 6 ps and finished at 4 and 3 ps, with its frequency 0.04% apart between the two, and band 21 at 0.25 V finished at 4 ps. The whole sweep then finished at ff with no stall (3.8 minutes) and at ss (4.6 minutes, against 3.2 at 6 ps), so the bench's time-out went from 5 to 8 minutes.
