# Phases bench: too few edges at the slow search band

With the lane front ends the phases bench at ss failed with "only 2 rising edges of
ph0 after settling" on its slow search band: band 16 first, then band 14
(`signoff sim phases --corner ss`, 2026-12-24, on the front-end cells).

## Cause

The front ends' inputs load every ring node, so band 16 at ss fell below 2.3 GHz
and the search run's fixed length held only three rising edges, one of which is
skipped.

## Fix

The bench searches bands 4 and 12. The same run then met phase_spacing (1.966 ps
with the first front end, 1.713 ps with 6-fin keepers).
