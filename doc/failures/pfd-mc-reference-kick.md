# pfd_mc: the reference edge moves the free ring

The pfd bench reads the injection's lasting shift against a free-running ring, and the first pfd_mc runs took that ring from a run with no reference edge at all. x_null from the line through the two injected runs then came out at -0.89 ps at tt on band 16, where the pfd bench's own plan at the same 2 ps step read -0.08 ps (both on the cells before the bias core was widened for pump_mc).

The difference is a move of the ring that every reference edge causes even with inj_en low. Runs of the pfd bench's own deck at tt, band 16, 2 ps steps (schematic, outside signoff) compared the ring's crossings with and without one reference edge placed 190 ps before the third rising crossing:

| Cells | Move one period after the edge | Move 1.3 ns after the edge |
|---|---|---|
| bias core before it was widened for pump_mc | -0.58 ps | -0.42 ps |
| present cells | -0.18 ps | -0.13 ps |

The path is nbias. When the injector took its nbias from a second bias block in the same deck, the move stayed under 0.01 ps, and driving the band lines through 1 mOhm in place of the bench's 1 kOhm changed nothing. The replica stages switch on each reference edge, their footers sit on nbias_f, and nbias_f reaches the ring's own footers through the injector's 20 kOhm filter resistor.

In the pfd bench the free run has its reference edge at 1.9 ns, about 100 ps before the target crossing, and the injected runs have theirs about 190 ps before it. Most of the move therefore cancels from delta there. pfd_mc now puts the free run's reference edge exactly where the injected runs put theirs, so the shift it reads is the injection's alone.

In the loop the move comes with every pulse and looks to the tracking loop like a small step in phase each reference cycle. The loop bench's jitter includes it. Whether the injector should take its replica bias from a mirror leg of its own is open.
