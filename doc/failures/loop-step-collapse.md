# Long time steps collapse at a quiet gate node

With the step capped at 4 or 5 ps, the ring deck of the loop bench (ring, lane and
tap buffers, bias) stops with "timestep too small" within the first 30 to 550 ps at
tt. At ff it already stops at 3 ps, 106 ps into the run. The step is cut thirteen
times in a row, down to about 4e-24 s, so this is a Newton failure and not a
truncation-error limit.

The node that ngspice names is always a gate node that is driven weakly and sits
still: `band0` in every first try, whichever band is set. We chased it round the
deck with short runs at tt:

| change | collapse reported at |
|---|---|
| none (band 11 or band 16, 5 ps cap) | `band0` |
| 2 fF or 10 fF on every band line | `band0` |
| band0 driven straight from its source | `band1` |
| every control line driven straight | `xbias.enb` |
| bank switches replaced by 1 ohm | `ring_en` |
| no bank capacitors at all | `ring_en` |
| ring started by `ring_start` instead of the operating point | `band0` |
| gear in place of trap, or without the 10 Gohm shunt | `band0` |

So the band lines, the bank and the start are not the cause. The named node is
only where the failed iteration was largest. The cause is not found yet.

The same runs at 3 ps (tt) and 2 ps (ff) finish. The loop bench first started its
coarse runs on a 3 ps cap and moved down when one collapsed, but signoff voids a
bench run whose output reports a collapse, recovered or not, so the ff corner gave
no figures in CI. The coarse runs now use 2 ps at every corner, a collapse there
fails the bench, and the fine probes and the closed run use 1.25 ps (200 steps a
VCO cycle).

## With the lane buffer pairs and the new injector

After the lane buffer pairs, the nbias filter and the new injector were merged,
the same collapse appeared at 2 ps, a cap that had held before. In the CI run of
2026-12-23 the window bench's ring run at ff (band 11, 367.5 mV) stopped 2.5 ns in
with trouble at a gate node, and the pfd bench's anchor run at ff (band 29) stopped
0.29 ns in at `xbias.enb`, as pfd_mc's runs without injection had at ff (seeds 8
and 14). Both benches now run such a deck once more at 1 ps when it collapses after
its operating point was found, as pfd_mc does. The window bench's rerun at ff
(`signoff sim ... window --corner ff`, schematic) went through at 1 ps and gave
5.127 GHz for band 11. A deck whose operating point fails is never run again this
way. The cause of the collapse is still not found.
