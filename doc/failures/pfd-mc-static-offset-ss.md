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

Open, since the cells are not changed here. What would help, untried: the footers of Xr3 and Xc3, and of Xr4 and Xd, could be made four times wider at the same current (or one footer shared by each pair, since each pair switches together), and the two tap buffers that feed the PFD could use twice the fins in their input inverters, with the ring's other taps kept equal for loading.
