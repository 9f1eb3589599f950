# Pump: the refitted switch set first failed CI on singular-matrix warnings

The steering switches were refitted to bring the net charge per reset overlap under 0.05 fC, with SLVT NMOS switches to `out` and eight new fin counts. The pump, pfd and loop benches were clean with it at tt, ss and ff. The first CI run in a fresh clone then failed twice. The osc bench at ss and ff printed a singular matrix in the operating-point search of its sweep, at a tap buffer node, and the planted fault with the amplifier inputs swapped stopped the pump bench at ff on a singular matrix in its 0.45 V charge deck, where it should have read about 200% mismatch. With the first switch set the same osc bench met the same kind of warning at tt instead.

The warnings are steps that the operating-point search recovers from, and they move with any change to the matrix. The fix was in the log check, which now takes a singular-matrix warning inside a search that completes as recovered (see the osc bench's note on gmin stepping). With it the osc bench gives its figures at every corner on the refitted set, and the faulted pump reads 200% at ff. Any change to cp_core should still go through the osc bench and the pump fault at all three corners as well as the pump bench.
