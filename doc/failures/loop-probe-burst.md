# A probe's start-up can leave the pump on for 14 ns

The first equilibrium probe on the transistor macro (band 11, vctrl held at
367.691 mV, reference first edge at 1.25 ns, 7 reference cycles, 2 ps steps)
measured +525 fC a cycle of net pump charge, while the ring itself was locked to
the injection with the feedback edge a steady 49 ps ahead. Integrating the held
source's current over each nanosecond shows a smooth burst of 100 to 200 uA into
vctrl from 7 to 21 ns, then a few fC of down charge a cycle as expected.

The same deck with vctrl held 0.2 uV lower (367.6910 against 367.6912 mV) shows
no burst: -16, -8, -2, -4 and -5 fC in successive cycles. Each of the two decks
gave its own answer again when rerun, so ngspice is repeatable here and the
circuit's start-up is what flips. The burst looks like the pump's up side left
on after start-up, and up and dn were not saved in the deck that showed it, so
the block that holds it has not been found.

Until it is, a probe's charge average over its last three cycles can land on
such a burst. The probes must start the macro in a defined state (preset held
over the start-up, or reset of the PFD and divider until the first reference
edge) and reject a cycle whose charge is larger than a whole pump pulse, and the
start-up itself is a case for the controller's sequence.
