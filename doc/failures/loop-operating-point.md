# The macro's operating point fails now and then

Every macro run of the loop bench, started with `ring_en` high, failed dynamic and
true gmin stepping and found its operating point by source stepping. Once that
failed too, at tt with vctrl held at 368.4457 mV, and the run then stopped at its
first time point with NaN on every node ("trouble with node ref"). The same deck
with vctrl 1 uV higher found its point. A plain `op` of the macro, without the
`.ic` on ph3 and ph4, failed every method, because the ring then has no preferred
state.

The bench's usual shunt of 10 Gohm on every node was too weak for the nearly
floating nodes of the macro (dynamic flop nodes and the inner nodes of the pump's
stacks). With 1 Gohm, gmin stepping found the point at once in every case tried
(six decks at tt, probe and alignment decks with vctrl moved by 0.37 mV steps), and
no loop run of the three corners has failed it since. The shunt puts 0.37 nA on
vctrl, 1.5 aC a reference cycle against the 40 aC charge limit of the jitter
reading. The loop bench uses its own solver line with the 1 Gohm shunt, and runs a
deck once more with larger iteration limits if its operating point still fails.
