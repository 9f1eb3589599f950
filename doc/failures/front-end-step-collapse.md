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

## Later: the osc bench back at 4 ps

The 2 ps cap tripled the osc bench's time (34.3 CPU-minutes over three corners in the
fresh-clone CI run on 27c534f). The bench now keeps 4 ps and runs a stalled run again
at half its step inside the deck: after each transient the deck checks that the plot
reached its stop time, and if not it echoes a mark, resets the circuit, sets the run's
band and vctrl again and runs it at 2 ps (`spice.retry_lines`); the log check passes a
collapse only where that mark follows it. Run alone at ff on 800d0d8, the sweep stalled
in runs b14_v450, b8_v250 and b9_v250, each within 0.75 ns, and took 7.8 minutes
(466 CPU-s, 23,176 steps) against 10.3 minutes (601 CPU-s, 41,196 steps) for the CI
run's 2 ps deck run alone beside it. Against that deck the figures moved by at most
0.6% (kvco_b0_v450, 5.969 to 6.004 GHz/V); f_max stayed 7.666 GHz, f_min went from
2.6231 to 2.6213 GHz, overlap from 76.25 to 76.33% and ring power from 2.2913 to
2.2911 mW.
