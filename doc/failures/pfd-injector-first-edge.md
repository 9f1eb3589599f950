# Pfd bench read the injector on its first edge

The pfd bench drove the injector with a single reference edge from the DC state, so
every β, pulse width and Δτ it printed came from the replica line's first edge. The
loop bench had already found that edge slow (see the note on the loop's first
reference edge), but the pfd bench kept it. At ss, band 4, with the landed injector,
the first edge gave a 27.5 ps pulse and β 0.42, and an edge that follows a priming
pulse gave 15.7 ps, a peak of 562 to 588 mV and β 0.10 (scratch runs of the pfd
bench's band measurement, 0.15 fF, schematic). The loop bench's probes at 300 MHz
had shown the same collapse (β 0.19, 18.3 ps).

The deck now leads with a priming reference pulse while `inj_en` is low. Its fall
lies half a reference period before the measured edge where the run allows, and
`inj_en` rises 0.2 ns after that fall. The model, noise and logic benches take their
injection figures from this measurement, so their fitted β moves with it.
