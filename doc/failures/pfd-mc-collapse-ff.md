# pfd_mc: a band run collapsing at the 2 ps cap at ff

With the branch stages on `branch_stage`, the 8:6-fin tap inputs and the replica loads, the first pfd_mc run at ff (`signoff sim`, schematic, 0.15 fF) stopped in seed 8's run without injection. Its operating point was found, and the transient then ended in "Timestep too small" at 0.407 ns, 0.16 ns after the reference edge, with "trouble with node xbias.enb". The same deck at the pfd bench's 1 ps cap ran to the end in 10 s.

In the runs that followed, seed 14's run without injection collapsed the same way at 0.405 ns. pfd_mc takes its 2 ps cap to save a third of the time (the bench's own comment gives what it costs in accuracy). A band run that collapses there after its operating point is found now runs again at 1 ps, with a note naming the run and its log. The note leaves out ngspice's own message, because signoff read that line as a failed run and left the row unmeasured at ff although the bench had run through (static offset 1.47 ps). A run that collapses at 1 ps as well still fails the bench.

This is the collapse of the step that the loop bench meets at caps of 4 ps and more, here at a smaller cap. Its cause is not known.
