# pfd: PFD deck without an operating point at ss

When the tap buffers' input inverters went from 4:3 to 8:6 fins, the PFD deck of the pfd bench stopped finding its operating point at ss. Gmin stepping and source stepping both ended in "Transient op failed, timestep too small" with "trouble with node xbias.enb" and NaN on every node. The pfd_mc bench met it first, in its nominal gate deck and in its PFD zero run, which are both built from that deck.

The deck had the usual 10 Gohm shunt of the pump benches. With the 1 Gohm shunt that the band deck and the loop bench use, the same deck found its operating point at once. With the tap buffers back at 4:3, though, the PFD zero run of pfd_mc at ss then failed under 1 Gohm in the same way, where 10 Gohm had always served. So neither shunt can be fixed in the deck.

`measure_pfd` and pfd_mc's gate deck now run a deck whose operating point fails once more under 1 Gohm and print a note naming the run. The 1 Gohm shunt draws 0.35 nA out of the held vctrl, 1.4 aC in each 4 ns reference cycle, which moves the charge zero by about 0.014 ps at 102 uA of charge gain.

Why the search fails at xbias.enb, and why the shunt decides it, is not known.
