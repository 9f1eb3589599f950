# pfd_mc: slow and failing operating points

The pfd_mc bench runs about 65 short decks a corner, so the operating point is a large share of its time. Both of its decks come from the pfd bench, and both spend most of that time in gmin stepping that fails.

On the band deck (`pfd.deck`, `noopiter rshunt=1e9`) dynamic gmin stepping completes at tt, but at ss both dynamic and true gmin stepping fail before source stepping completes. A 0.65 ns run of seed 1 at ss took 11.8 s with the deck's own search and 4.5 s with `gminsteps=0`, which goes to source stepping at once. On the gate deck (`pfd.pfd_deck` with one edge pair, `noopiter rshunt=1e10`) gmin stepping fails at tt and ss as well, and the operating point alone took 8.2 s against 1.5 s.

Going straight to source stepping lands on the same point. Every crossing of the band deck moved by less than 0.1 fs at tt and ss, and the gate skew moved by 0.004 ps at tt.

Source stepping alone does fail on some gate decks, with "Transient op failed, timestep too small", while the deck's own search (gmin stepping failing first) then completes on the same deck. The first form of the bench went back to the deck's own search for every later gate deck of the corner once one had failed, which at ss cost each of the 19 seeds after seed 1 about 6 s. The bench now tries source stepping alone for each run and runs that deck again with its own search where the operating point fails, with a note naming the run. In the runs of 2026-12-22 (`signoff sim`, schematic) this happened for the gate decks of seeds 1 and 11 at ss and of seeds 3, 5, 6, 16 and 19 at ff, and never at tt.

Why source stepping alone fails where it succeeds after failed gmin steps is not known.
