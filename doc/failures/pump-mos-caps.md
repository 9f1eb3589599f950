# Pump: MOS charge-injection capacitors stopped the operating point

The first cp_core carried half-size NMOS and PMOS devices on `out` and `rep`, drain tied to source and gate driven in antiphase to each switch, to take back the switch channel charge. With them in, every DC deck of the pump bench printed singular-matrix warnings on the internal nodes of those devices (for example `n.xcp.xcore.nmcup#di`), and at ff the operating point failed outright after gmin and source stepping. A BSIM-CMG device whose drain and source sit on one node gives the solver an empty row at zero bias.

We tried two other forms. With the drain left on its own stub node the operating point failed at every corner. With the stub returned to the source through 10 Mohm, tt passed but ss still gave singular-matrix warnings.

The capacitors were removed, and the pump bench then converged at all three corners. Note that with `out` held, a two-terminal capacitor returns all of its charge over a cycle, so the capacitors never set the net charge per overlap (`qnet_fc_*`). Their remaining job, a smaller spike on vctrl during the overlap, is open and needs a form that the models accept.
