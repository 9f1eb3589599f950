# Pump: a refitted switch set stopped other benches on singular matrices

The steering switches were refitted to bring the net charge per reset overlap under 0.05 fC, with SLVT NMOS switches to `out` and eight new fin counts. The pump bench was clean with it at tt, ss and ff, and so were the loop and pfd benches. The CI run in a fresh clone then failed twice. The osc bench at ss and ff printed a singular matrix during dynamic gmin stepping at a tap buffer node, and the planted fault with the amplifier inputs swapped stopped the pump bench at ff on a singular matrix, where it should have read about 200% mismatch.

The warnings are not in the pump's DC solution. They move with any change to the matrix, and a change of solver options only moved them to another corner and node. We took the refit back out, and the first switch set passes both again. The cause is listed with the overlap charge in `signoff/pending`. Any change to cp_core has to go through the osc bench and the pump fault at all three corners as well as the pump bench.
