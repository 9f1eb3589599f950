# Injector switch driver and pulse width across the corners

With the running edge (see the note on the pfd bench's first edge), the landed
injector gave a 15.7 ps pulse at ss, band 4, that peaked at 562 to 588 mV, and β
0.10. The gate's three-high LVT stack could not pull `pulse_n` low inside the 23 ps
window between q3 rising and qn4 falling, so `pulse_n` only dipped to about 0.26 V and
the 4/3-fin drivers never reached the rail.

We tried these, each in the pfd bench's band measurement with the priming edge, at
0.15 fF on the schematic, outside signoff:

| Change | ss, band 4 | ss, band 9 | tt, band 16 | ff, band 30 |
|---|---|---|---|---|
| landed injector | β 0.10, 0.59 slot, null gap -4.8 ps | | | |
| two inverters ahead of stronger drivers (pre-driver) | pulse 11.7 ps after refc | | | β 0.59, null gap -2.6 ps |
| gate doubled, SLVT stack and drivers, bank 0.3 fF a unit | β 0.43, 0.92 slot | β 0.51, 0.98 slot | | β 0.59, 1.25 slot, null gap 4.1 ps |
| as above, bank 0.6 fF a unit, 40-fin pull-ups | | β 0.24, 0.67 slot | | β 0.60, 1.07 slot, null gap 0.7 ps |
| bank on the switch gates instead of `pulse_n` | β 0.51, 1.09 slot | β 0.44, null gap 0.3 ps | | β 0.61, null gap 3.8 ps |
| bank 0.6 fF, 32-fin pull-ups | | β 0.30, 0.75 slot | β 0.57, 1.0 slot | |
| bank 0.6 fF, 56-fin pull-ups | | | β 0.51, 0.86 slot | β 0.59, 0.99 slot |

The pre-driver pair moved the pulse centre 7 to 12 ps late against `refc`, because
the pulse polarity needs two inverters more after the NAND gate, so it was dropped.
The gate itself now serves as the pre-driver: it is twice its first size, with the
driver inputs and the bank on `pulse_n` scaled with it.

The bank on `pulse_n` sets two things at once. A bank large enough to centre the
pulse on `refc` at the top bands at ff (0.6 fF a unit) also slows `pulse_n` at ss,
so the pulse there narrows to 0.7 to 0.8 of a slot. A bank on the switch gates
keeps the ss width but under-tracks at ff, because an inverter's delay falls much
more from ss to ff than the starved ring stage's does.

At tt and ff β stays at 0.51 to 0.61 for pulses from 0.86 to 1.27 slots, while at ss
it follows the width. The pull saturates there: the 12-fin switch holds the stage's
differential voltage at a share set by its conductance against the stage's own
drive, and a wider pulse adds little. Bringing β to 0.45 at tt and ff needs a weaker
switch or a pulse narrower than about 0.7 slot, which leaves ss far below 0.3.
