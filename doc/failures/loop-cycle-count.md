# The lock count read 15 in a locked loop

The first closed runs of the new loop bench at tt and ff counted 16 16 16 15 16 ...
VCO cycles per reference cycle, although the offsets at the PFD stayed within a few
picoseconds and the ring could not have lost a cycle. The count took the ph0 lane
edges between two gated reference edges. In lock, ph0 rises within a picosecond or
two of the gated reference, so an edge that falls just after the boundary in one
cycle and just before it in the next is counted twice or not at all.

The count now runs from half a VCO period after one reference edge to half a
period after the next, where no ph0 edge can be. A test with ph0 edges that
straddle the reference edges in turn reads 17 15 17 15 with the old windows and 16
with the new ones.
