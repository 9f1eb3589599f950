# Reference path: the lane buffers' load moves refc against the pulse

With the differential lane buffers, every ring node and the dummy stage's `refc` and `refcn` carry two 24-fin pair inputs in place of one 4:3-fin inverter. The ring runs about 5% slower for it. The injector's replica line that times the pulse (r1 to r5 and the pulse gate) carries no lane buffers, so the pulse no longer sits where it sat against the ring's and the dummy's crossing. The pfd bench (0.15 fF, schematic, `build/signoff/lanes_pfd_{tt,ss}`) gives, against the landed cells:

| Corner | dtau at band 0, 16, 31, before (ps) | after (ps) | null gap at band 16, before and after (ps) | static offset, worst band, before and after (ps) |
|---|---|---|---|---|
| tt | -1.99, 0.21, 2.51 | -0.58, 1.48, 3.68 | 0.46, 1.77 | 3.13, 4.17 (band 31) |
| ss | -3.79, -0.62, 2.69 | -2.04, 1.03, 4.20 | 0.83, 2.43 | 3.68, 5.36 (band 31) |

Every band moves by 1.2 to 1.8 ps in the same direction, so this is a systematic delay of the loaded stage and not a matter of mismatch. The band-16 null gap grows by 1.3 to 1.6 ps, which the `static_offset_mc` row (3.5 ps at band 16, worst of 20 seeds) will feel in the same way. The ff corner and the pfd_mc bench were not run with this change.

## Cause

The replica stages stand in for ring stages, and the pulse is centred on stage 0's crossing by their delay. The ring's stages and the dummy of stage 0 now carry more load than the replica stages do, so refc (which follows the ring) lags the pulse centre by the extra delay of one loaded stage.

## Fix

Open. The replica line must see the same load as the ring's stages, for example a pair of lane-buffer inputs on each replica output pair in the pulse branch, or the pulse re-centred with the new loads. That is part of the injector's pulse branch and replicas, which this change did not touch.

## With the branch stages and the new pulse gate

The branch stages with stacked footers, the 8:6 tap inputs and the doubled pulse
gate were sized on their own branches, each on the cells without the lane buffer
pairs, and then merged. In the first fresh-clone CI run of 2026-12-23 on the merged
cells the pfd_mc bench (band 16, 20 seeds, schematic, first reference edge with no
priming) gave a worst static offset of 3.85 (tt), 5.81 (ss) and 2.33 ps (ff),
against 3.10 ps at ss on the branch without the lane buffers. At ss its nominal run
gave dtau 2.35 ps, x_null -1.15 ps and a static offset of 3.24 ps, so most of the
miss is the systematic shift above and not mismatch (sigma 1.38 ps). The replica
line still carries none of the lanes' load. That stays the fix to make, and the
`static_offset_mc` row stays listed until it is made.

The second CI run of 2026-12-23 gave the same pfd_mc figures. In the same run the
pfd bench, which primes the injector and measures the bands that serve 3.2, 4.0 and
4.8 GHz, gave a worst static offset of 1.25 (tt) and 0.98 ps (ff) with dtau at most
1.39 ps. pfd_mc reads band 16 (3.0 GHz at tt, 2.2 GHz at ss, outside the plan at
both) on the replica line's first edge from rest, which the pfd bench found to give
a longer pulse than every later edge (`doc/failures/pfd-injector-first-edge.md`).
So part of the gap between the two benches is where and how pfd_mc measures, and
pfd_mc should move to the band for 4.0 GHz with a priming edge before its row is
judged again.

## Where pfd_mc measures

pfd_mc now measures where the product runs: at the band that serves 4.0 GHz, found
as the pfd bench finds it (anchor bands, then neighbours), and with the pfd bench's
priming reference pulse before the measured edge. First, the nominal alone was run
outside signoff with the cells of commit 8674cf5 (schematic, 0.15 fF, not
kept) with a scratch script outside the repository. With the measured edge 0.45 ns or 2.0 ns after the priming pulse's fall, the
null gap moved by at most 0.1 ps (ss, band 5: 0.48 and 0.43 ps; tt, band 9: 0.58 and
0.68 ps), so the bench puts its measured edges at 0.8 ns and after. Then
`signoff sim signoff/gigainject.toml pfd_mc --corner C` was run at each corner
(schematic, 0.15 fF, outputs in `build/signoff/mc_{tt,ss,ff}`):

| Corner | band (ring GHz) | nominal static offset (ps) | sigma (ps) | worst of 20 seeds (ps) |
|---|---|---|---|---|
| tt | 9 (4.05) | 0.60 | 0.68 | 2.09 (seed 9) |
| ss | 5 (4.00) | 0.15 | 0.71 | 1.75 (seed 9) |
| ff | 19 (4.01) | 0.71 | 0.55 | 2.12 (seed 18) |

So most of the earlier miss came from where pfd_mc measured: band 16 (2.2 GHz at
ss) stretches each stage's delay and its mismatch, and the first edge from rest gave
a wider pulse. The replica line still carries none of the lanes' load, and the pfd
bench's dtau at the plan's bands (0.15 to 1.39 ps in CI) keeps the trace of it. A
pair of lane-buffer inputs on each replica pair would move dtau by about -1.2 to
-1.8 ps, past zero at most bands, and was not built.
