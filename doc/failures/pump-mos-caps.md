# Pump: MOS charge-injection capacitors stopped the operating point

The first cp_core carried half-size NMOS and PMOS devices on `out` and `rep`, drain tied to source and gate driven in antiphase to each switch, to take back the switch channel charge. With them in, every DC deck of the pump bench printed singular-matrix warnings on the internal nodes of those devices (for example `n.xcp.xcore.nmcup#di`), and at ff the operating point failed outright after gmin and source stepping. A BSIM-CMG device whose drain and source sit on one node gives the solver an empty row at zero bias.

We tried two other forms. With the drain left on its own stub node the operating point failed at every corner. With the stub returned to the source through 10 Mohm, tt passed but ss still gave singular-matrix warnings.

The capacitors were removed, and the pump bench then converged at all three corners. Note that with `out` held, a two-terminal capacitor returns all of its charge over a cycle, so the capacitors never set the net charge per overlap (`qnet_fc_*`). Their remaining job, a smaller spike on vctrl during the overlap, is open and needs a form that the models accept.

## Second try, with the op-start options in place

With `noopiter` and `rshunt` in every deck (pump-op-start.md) the MOS capacitors still fail. Drain tied to source, drain and source each through 10 ohm, gate on `out` with the channel on the drive, and dummies from `out` to `rep` all gave singular-matrix warnings in the DC deck at tt, ss and ff, and so did the KLU solver in a scratch run. Part of the trouble is the reference branch, a second cp_core whose `out` and `rep` are one node. A device with drain tied to source on `out` and a fixed gate reached every operating point once the reference branch was given its own copy of the cell, but with its gate on a switch drive it still warned at every corner. The attempts are listed in doc/attempts/pump-charge-injection-caps.md.

Note that the warnings also move with changes that leave the circuit's DC solution alone. Two 0.1 fF capacitors from the switch drives to `out` gave one in the ss charge deck at 0.45 V, and a few fin counts and flavours of the steering switches gave one in the ff DC deck. Any change to cp_core must therefore be run through the whole pump bench at tt, ss and ff, and not only through the deck it targets.
