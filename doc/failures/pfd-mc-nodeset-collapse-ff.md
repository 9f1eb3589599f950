# pfd_mc: runs from the nodeset collapsing at ff

With the band decks started from the nominal operating point by nodeset, the pfd_mc run at ff (`signoff sim ... pfd_mc --corner ff`, schematic, 2026-12-24) collapsed at the 2 ps cap in three more band runs than the run before the change: seed 12's refc and injected runs and seed 14's refc run. The operating points matched the ones that source stepping finds, but the transient after them still took another path at xbias.enb. Those runs then went to 1 ps as every collapsed run does, and seed 12's injected run at 1 ps, read against the nominal plan at 2 ps, moved its static offset from 1.44 to 2.31 ps. The row at ff went from 2.119 to 2.312 ps.

A band run from the nodeset whose step collapses now runs again at the same 2 ps with source stepping alone, which is the search the run had before, and only a collapse there goes on to 1 ps. The seeds whose runs collapsed before collapse again and cost one more run each.

The run before the change already had eight band runs at ff (seeds 1, 2, 7, 8 and 18) going to 1 ps, and the worst seed at ff (seed 18, 2.119 ps) is one of them, with a drift of 0.26 ps against the nominal free run at 2 ps, where the seeds at 2 ps drift by 0.1 ps or less. That mix of steps is older than this change and is left as it is.
