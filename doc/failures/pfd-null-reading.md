# pfd: x_null read off the line through two pulses

The pfd bench reads the injection null x_null from two injected runs, with the pulse about 6 ps either side of a ring crossing, as the zero of the straight line through their lasting shifts. It read those shifts against a free run whose reference edge sat at 1.9 ns, while the injected runs have theirs about 190 ps before the target crossing.

Both parts bias x_null. Every reference edge moves the ring a little through nbias even with injection off (the pfd_mc note on the reference kick), so a free run with its edge elsewhere carries a different move over the edges that the shift is read from. And the shift is not linear in the offset over ±6 ps, so the line's zero lies off the curve's zero. The pfd_mc bench already read its seeds from one run near the null for the second reason.

The pfd bench now runs a second free run with its reference edge placed where the injected runs put theirs and reads the shifts against it. It then places a third pulse at the line's null and reads x_null from that run on the line's slope, where the slope's error hardly matters. The line's reading stays in the output as `x_null_line_ps_b<band>`.

Runs of the pfd bench at tt (`signoff sim`, schematic, 0.15 fF, the same cells before and after):

| Band | x_null before (ps) | Line against the placed free run (ps) | Third pulse (ps) | Static offset before (ps) | Static offset after (ps) |
|---|---|---|---|---|---|
| 0 | -0.717 | -0.773 | -0.261 | -0.477 | -0.967 |
| 16 | -0.215 | -0.298 | -0.103 | 0.512 | 0.327 |
| 31 | -0.497 | -0.558 | -0.345 | 3.128 | 2.920 |

The placement moved x_null by -0.06 to -0.08 ps and the bend by +0.2 to +0.5 ps, the most at band 0, where the pulse is 1.37 slots wide. x_pfd moved by less than 0.07 ps, because its gap is close to linear in the offset. The extra free run and pulse take six more runs a corner, which made the bench's run at tt 12.4 minutes against 6.3 on a loaded machine, so its time-out went from 15 to 20 minutes.

A unit test drives `measure_band` with a ring model whose shift bends with the offset and whose reference edge moves it, and checks x_null against the model's null. Reading the line instead, or the free run with the edge at 1.9 ns, fails it.
