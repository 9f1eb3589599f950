# pfd_mc: static offset just over 3.5 ps at ss

The pfd_mc bench draws threshold offsets (12 mV/sqrt(fins)) for 20 fixed seeds on the injector, every tap buffer and every edge gate, and reads the static offset at the PFD on band 16 as the pfd bench defines it: the injection null gap (x_pfd - x_null) plus the PFD zero. The runs of 2026-12-22 (`signoff sim`, schematic, `build/signoff/pfd_mc_helper_<corner>`) gave:

| Corner | Nominal (ps) | Sigma over seeds (ps) | Worst seed (ps) | dtau sigma (ps) | dtau worst (ps) |
|---|---|---|---|---|---|
| tt | 0.23 | 1.14 | 2.52 (seed 9) | 0.78 | 1.88 (seed 9) |
| ss | 0.03 | 1.78 | 3.51 (seed 9) | 1.07 | -2.87 (seed 7) |
| ff | 0.10 | 0.68 | 1.56 (seed 9) | 0.51 | 0.98 (seed 9) |

At ss seed 9 is 0.01 ps over the 3.5 ps budget. Its null gap is 3.80 ps (x_pfd 3.05 ps, x_null -0.75 ps) and its PFD zero is -0.29 ps, of which the edge gates move the nominal -0.42 ps by +0.13 ps. With a sigma of 1.78 ps, 3.5 ps is about two sigma, so this is not one unlucky seed. The run's 2 ps steps read this seed 0.02 ps low against 1 ps.

Seed 9 was run again at ss with the offsets on one group of devices at a time (the bench's own functions outside signoff, same cells and plan). The static offset moved from the nominal as follows:

| Offsets only on | Change (ps) |
|---|---|
| pulse branch stages Xr3, Xr4, Xr5 | +1.10 |
| reference branch stages Xc3, Xd, Xe, Xf | +0.94 |
| pulse gate (Mpg, Mng) | +0.30 |
| pulse driver (Mpd1, Mnd1) | +0.22 |
| pulse gate's band bank | +0.05 |
| dummy switch driver (Mpd2, Mnd2) | -0.12 |
| input inverters, Xr1, Xr2 | 0.00 |
| tap buffer of ph0 | +0.41 |
| tap buffer of refc | +0.40 |
| the other tap buffers | +0.13 |
| edge gates, from the full run | +0.13 |

The parts add up to 3.56 ps, close to the 3.48 ps the seed moves in the full run. Within the seven branch stages the footers (Mfix, 28 fins, and Mtune, 10 fins) gave +1.10 ps, the 56-fin input devices +0.75 ps, the keepers +0.19 ps, and the bank and injection switches less than 0.06 ps each. So the offset comes from the two branches after the split at q2 running at slightly different currents, and from the two tap buffers, whose 4- and 3-fin input inverters are the smallest devices in the path. x_pfd carries about 1.5 times a timing error at the taps, because the ring's crossing during the pulse moves only 0.68 ps for each ps of offset (tt).

## Fix

The branch stages r3 to r5 and c3, d, e and f are now `branch_stage`, a copy of the ring stage whose fixed footer is two 53-fin devices in series in place of one 28-fin device. The tap buffer's input inverter has 8:6 fins in place of 4:3, on every ring tap and on tapc and tapd alike.

Both changes moved the nominal timing, which took two more steps. With two 56-fin devices the pulse at ss came out 4% narrower than with ring stages, so the footer went to 53 fins. The larger tap inputs slow the ring against the replica stages, which carry none of the ring's lane and tap loads, and that raised the nominal null gap. Every replica node before refc (q1 to q4 and c3, both sides) now carries an idle 4:3-fin inverter, the growth of one tap input.

Nominal runs at ss, band 16 (pfd_mc's nominal plan outside signoff, schematic, 0.15 fF). On this branch the lane buffers are still `phase_buf`, so they grew with the taps. The rows marked "lanes 4:3" keep the lanes at the old size, as a lane buffer of its own would.

| Cells | f_ring (GHz) | dtau (ps) | Null gap (ps) | Pulse width (ps) |
|---|---|---|---|---|
| before | 2.274 | -0.56 | 0.45 | 54.75 |
| 2 x 56-fin footer only | 2.274 | -0.91 | 0.45 | 52.70 |
| 8:6 taps and lanes only | 2.236 | 0.11 | 0.86 | 54.75 |
| 8:6 taps, lanes 4:3, 2 x 56-fin footer | 2.255 | -0.58 | 0.57 | 52.70 |
| 8:6 taps, lanes 4:3, 2 x 53-fin footer, replica loads | 2.255 | -0.45 | 0.43 | 55.20 |
| 8:6 taps and lanes, 2 x 53-fin footer, replica loads | 2.236 | -0.12 | 0.75 | 55.19 |

The whole bench at ss (`signoff sim`, schematic, 0.15 fF) on each step:

| Cells | Worst static offset (ps) | Nominal (ps) | Sigma (ps) |
|---|---|---|---|
| before | 3.51 (seed 9) | 0.03 | 1.78 |
| 2 x 56-fin footer, 8:6 taps and lanes | 3.15 (seed 9) | 0.59 | 1.37 |
| 2 x 56-fin footer, 4:3 taps | 2.95 (seed 9) | 0.03 | 1.80 |
| 2 x 53-fin footer, 8:6 taps and lanes | 3.26 (seed 9) | 0.61 | 1.40 |
| 2 x 53-fin footer, 8:6 taps and lanes, replica loads | 3.10 (seed 9) | 0.45 | 1.41 |

The stacked footer alone took 0.56 ps off seed 9 but left the sigma where it was, and the larger tap inputs brought the sigma down by a fifth. Of the 0.45 ps nominal in the last row, about 0.3 ps is the growth of the lane inputs that only this branch has.

With the last cells at every corner (`signoff sim`, schematic, 0.15 fF):

| Corner | Worst static offset before (ps) | After (ps) | Nominal before / after (ps) | Sigma before / after (ps) |
|---|---|---|---|---|
| tt | 2.52 (seed 9) | 2.23 (seed 9) | 0.23 / 0.49 | 1.14 / 0.88 |
| ss | 3.51 (seed 9) | 3.10 (seed 9) | 0.03 / 0.45 | 1.78 / 1.41 |
| ff | 1.56 (seed 9) | 1.47 (seed 9) | 0.10 / 0.28 | 0.68 / 0.55 |

The nominal rose at every corner on this branch. At ss the nominal runs above put 0.32 ps of the null gap's rise on the lane inputs, which grew with the taps here only; tt and ff were not split. The 56-fin inputs of the branch stages (0.75 ps of seed 9 before) were left alone, because a larger input stage loads q2 and the stage before it and would take the replica off the ring's timing.

The pfd bench at ss does not come out better on every figure. Against the same bench on the old cells (both with x_null from the third pulse, `signoff sim`, schematic, 0.15 fF), and once more with the lanes kept at 4:3 (outside signoff, the same bench functions):

| Figure at ss | Old cells | These cells | These cells, lanes 4:3 |
|---|---|---|---|
| dtau, band 16 (ps) | -0.62 | -0.18 | -0.51 |
| dtau, worst band (ps) | 3.79 (band 0) | 3.43 (band 0) | 3.76 (band 0) |
| null gap, band 31 (ps) | 4.26 | 4.79 | 4.50 |
| PFD zero at the taps (ps) | -0.42 | -0.42 | -0.31 |
| static offset, band 16 (ps) | 0.17 | 0.45 | 0.24 |
| static offset, worst band (ps) | 3.85 (band 31) | 4.38 (band 31) | 4.20 (band 31) |

So the larger tap inputs still move the nominal at band 31, by 0.24 ps of null gap with the lanes at 4:3, and with the lanes at 4:3 the PFD zero moves by 0.11 ps, for a cause not split here. The replica loads were sized at band 16 only. Band 31 runs at 1.37 GHz at ss, below the bands that serve 3.2 to 4.8 GHz.

At tt on this branch (`signoff sim`, lanes grown with the taps) the pfd bench gave dtau 0.64 ps at band 16 against 0.21, 2.98 ps at its worst band against 2.51, and a worst static offset of 3.40 ps against 2.92 (band 31 both), so the nominal moved the wrong way there too. The split with the lanes at 4:3 was not run at tt, and ff was not run.
