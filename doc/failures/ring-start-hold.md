# Ring start-up hold did not stop the ring

The first ring held stage 0 in a differential state while `en` was low, with a 6-fin NMOS pulling ph0 low and a 6-fin PMOS pulling ph4 high. The ring kept running at every corner. In that state the crossed connection at stage 0 means ph0 is driven high by its own 56-fin main PMOS, which the hold NMOS could not overcome. Any hold that puts stage 0 in a differential state has this fight, because the loop contains one net inversion.

We now hold ph3 and ph4 high with one PMOS each (`ring_start`, 48 fins SLVT) and leave every other node to its own driver. The settled state has exactly two pending edges, at ph3 and ph4, three nodes apart, which is the oscillating mode. The holds fight only the starved pull-downs and the stage 3 keeper, so no main PMOS is involved. Every other ring node carries an idle copy of the hold device, so all eight nodes see the same load.

Holding a single node high was also worked through by hand. It settles into the common-mode state (outp equal to outn in every stage) that a four-stage pseudo-differential ring can latch in, so it was not used.

The cost is a static current while `en` is low, 2.2 mA at tt, 1.5 mA at ss and 3.2 mA at ff with vctrl at 0.45 V, because ph3 sits near 0.55 V against the stage 3 keeper. It flows only while the ring is disabled. The osc bench starts every one of its runs from this held state, so the release is exercised at every band and corner it covers.
