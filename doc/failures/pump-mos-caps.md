# Pump: MOS charge-injection capacitors stopped the operating point

The first cp_core carried half-size NMOS and PMOS devices on `out` and `rep`, drain tied to source and gate driven in antiphase to each switch, to take back the switch channel charge. With them in, every DC deck of the pump bench printed singular-matrix warnings on the internal nodes of those devices (for example `n.xcp.xcore.nmcup#di`), and at ff the operating point failed outright after gmin and source stepping. A BSIM-CMG device whose drain and source sit on one node gives the solver an empty row at zero bias.

We tried two other forms. With the drain left on its own stub node the operating point failed at every corner. With the stub returned to the source through 10 Mohm, tt passed but ss still gave singular-matrix warnings.

The capacitors were removed, and the pump bench then converged at all three corners. Note that with `out` held, a two-terminal capacitor returns all of its charge over a cycle, so the capacitors never set the net charge per overlap (`qnet_fc_*`). Their remaining job, a smaller spike on vctrl during the overlap, is open and needs a form that the models accept.

## Second try, with the op-start options in place

With `noopiter` and `rshunt` in every deck (pump-op-start.md) the MOS capacitors still fail. Drain tied to source, drain and source each through 10 ohm, gate on `out` with the channel on the drive, and dummies from `out` to `rep` all gave singular-matrix warnings in the DC deck at tt, ss and ff, and so did the KLU solver in a scratch run. Part of the trouble is the reference branch, a second cp_core whose `out` and `rep` are one node. A device with drain tied to source on `out` and a fixed gate reached every operating point once the reference branch was given its own copy of the cell, but with its gate on a switch drive it still warned at every corner. The attempts are listed in doc/attempts/pump-charge-injection-caps.md.

Note that the warnings also move with changes that leave the circuit's DC solution alone. Two 0.1 fF capacitors from the switch drives to `out` gave one in the ss charge deck at 0.45 V, and a few fin counts and flavours of the steering switches gave one in the ff DC deck. Any change to cp_core must therefore be run through the whole pump bench at tt, ss and ff, and not only through the deck it targets.

## Third try, with the recovered-step log check

The benches' log check now takes a singular-matrix warning inside an operating-point search that completes as a recovered step. Rerun under it, the half-size dummies with drain tied to source, on `out` alone or on `out` and `rep`, reached the end of every pump deck at tt, ss and ff. ngspice named only the dummies' own inner nodes (`#di`, the inner drain, and `#t`, the thermal node), now and then paired with `vsup#branch`. Nothing else sits on those nodes. The kit's models carry no series resistance, so each dummy's inner drain and source hang on `out` through the model's 1 mΩ floor.

Two things went wrong after that. First, the dummies' gates load the cp_s2d drivers and move the switch edges, and half-size dummies on `out` took the worst net charge per overlap from 0.037 to 0.067 fC at tt and from 0.039 to 0.119 fC at ss. We fitted the four dummies together with the two down switches to `out` on the charge decks at the corners and the two temperature crossings. Second, with the fitted dummies, drain still tied to source, the planted amplifier fault stopped the pump bench at ff. The operating point of its preset deck failed through gmin and source stepping, so the fault gave no figure there. Taking away any one dummy let it converge, which shows how close to the edge the matrix was.

Returning each dummy's source to `out` through 10 Ω cleared most warnings and the faulted ff deck, but in the mismatch run at ss one seed's first sweep point then settled with nbias 2 mV off, which read as 3.27% against the 3% row. A tighter tolerance in the DC deck mended that seed and made another fail its operating point at ff. With the source through 1 kΩ the pump bench, the faulted pump bench and the 30 seeds give their figures at every corner, with recovered warnings in two or three decks a corner. The worst net charge is 0.033, 0.031 and 0.035 fC at tt, ss and ff. The runs are listed in the attempts note "Pump: charge-injection compensation on the switch outputs". The warnings still follow the exact matrix, so any change to cp_core should go through the pump bench with and without the amplifier fault, and through `pump_mc`, at all three corners.

The fitted form with the 1 kΩ return then stopped the pfd bench at tt. The operating point of its transistor deck failed through gmin and source stepping, while on the cell without dummies the same deck gets through on source stepping alone. The dummies were taken out again, and cp_core is as before this try.
