# Ring runs stalling after the lane front ends

The lane front ends added four half-size stages and their loads to every deck that
holds the ring. In the fresh-clone CI run on ffadd0a the osc bench at ff stopped
with "timestep too small" at `xbias.enb` in three of its slow-band runs, at 4 ps
steps. In the CI run on ad8e2fe the model bench at ff stopped the same way in its
ring fit run at band 0 and 450 mV, at 2 ps, at node `band0`.

## Cause

This is the step collapse of `doc/failures/loop-step-collapse.md`: a long step
across a fast edge on a lightly loaded node gives the solver a point it cannot
leave. The front ends added such edges, and the steps that had held before no
longer did.

## Fix

The osc bench caps its step at 2 ps instead of 4, and its time-out went from 15 to
30 minutes for the longer slow-band runs. The model bench reads a ring fit run that
collapses at 2 ps again at 1 ps, as its band search already did. `signoff sim model
--corner ff` on 96ffb7e then met lock_time (2.2565 us) and nbias_wait (130.28 ns).
