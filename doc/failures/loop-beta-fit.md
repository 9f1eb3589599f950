# The first probe's beta fit was wrong at ss

At ss the first probe, started 8 ps off the injection null, gave offsets of -8.26,
-5.60, -2.10, 0.67, 2.58 and 3.62 ps. The steps grow before they shrink, so the decay
is not geometric, and a fit of all six cycles gave beta 0.17 and a settled offset of
11.75 ps. The secant's next probe was placed from those numbers and started 4 ps
away from its settled offset. At ss the injection pulse is only 24.7 ps wide, and
the pull near its edges is weaker than at its centre, so the first cycles of an
8 ps start are not in the linear region.

The fit now leaves out the first two injected cycles (beta 0.39 to 0.42 at ss, 0.51 to 0.52
at tt), and the later probes fit only their settled offset at that beta. The same
shape of the pull also limits the lock range at ss (5.1 ps a cycle), which is
listed with the loop's other open items.
