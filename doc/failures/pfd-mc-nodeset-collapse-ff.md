# pfd_mc: runs from the nodeset collapsing at ff

With the band decks started from the nominal operating point by nodeset, the pfd_mc run at ff (`signoff sim ... pfd_mc --corner ff`, schematic, 2026-12-24) collapsed at the 2 ps cap in three more band runs than the run before the change: seed 12's refc and injected runs and seed 14's refc run. The operating points matched the ones that source stepping finds, but the transient after them still took another path at xbias.enb. Those runs then went to 1 ps as every collapsed run does, and seed 12's injected run at 1 ps, read against the nominal plan at 2 ps, moved its static offset from 1.44 to 2.31 ps. The row at ff went from 2.119 to 2.312 ps.

A band run from the nodeset whose step collapses now runs again at the same 2 ps with source stepping alone, which is the search the run had before, and only a collapse there goes on to 1 ps. The seeds whose runs collapsed before collapse again and cost one more run each.

The run before the change already had eight band runs at ff (seeds 1, 2, 7, 8 and 18) going to 1 ps, and the worst seed at ff (seed 18, 2.119 ps) is one of them, with a drift of 0.26 ps against the nominal free run at 2 ps, where the seeds at 2 ps drift by 0.1 ps or less. That mix of steps is older than this change and is left as it is.

## Since the lane front ends

In the fresh-clone CI run of 2026-12-24 on commit 27c534f, on the cells with the lane
front ends, 20 band runs at ff collapsed from the nodeset, and all 20 collapsed again
under source stepping at 2 ps before they ran through at 1 ps; the rerun rescued none.
Seed 3's run without injection, run alone, collapsed at 0.275 ns in 7.6 s against 16.8 s
for the whole run at 1 ps. So a band run that collapses from the nodeset now goes
straight to 1 ps, from the nodeset again. On those cells every such run ends at the
same deck and step as before, so the figures are the same; should a cell change bring
back runs that collapse only from the nodeset, they will go to 1 ps, with the mix of
steps described above, and the row will show it.
