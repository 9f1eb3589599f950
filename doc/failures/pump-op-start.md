# Pump: Newton start from zero meets singular matrices

With the MOS capacitors gone, the pump bench still failed at tt and ff. The gm/ID deck at ff (cp_core alone, every gate and terminal on a source) warned `singular matrix: check node dn` in its first Newton pass, and the DC sweep at tt warned on an inner node of the reference stack (`n.xcp.xref.nmpu2#di`). The inner nodes of the eight-high source stacks and of the six-high start-up stack in bias are nearly floating while the initial guess has every device off. This is worst at -40 C, where leakage is lowest.

Each option alone fixed some decks and not others. With `.options noopiter` (op from gmin stepping) the charge deck at tt and 0.25 V still warned on `n.xcp.xcore.nmpu1#di`, and with `.options rshunt=1e10` alone the charge deck at 0.45 V warned on `n.xbias.nmstp1#di`. Every pump bench deck now sets both, and converges without a warning. The shunt draws 35 pA from a node at 0.35 V, which is far below anything the bench measures. Any deck that includes cp and bias (the loop and pfd benches) will need the same options.

Two more decks needed changes of their own. The start-up sense inverter in bias first had a six-high stack of 1-fin RVT PMOS as its pull-up, and the DC deck at tt warned on one of its inner nodes (`n.xbias.nmstp3#t`). It is now a single 1-fin RVT device against an 8-fin SLVT pull-down, which releases the start-up at the same ng of about 0.2 V. The gm/ID deck at ff warned on the switch gate node `upb` while the gates were fed through 1 kohm, so that deck, which never switches, drives them straight from their sources.
