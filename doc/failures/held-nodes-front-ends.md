# osc and phases: the held operating point missed the lane front ends

## What was seen

In `signoff sim osc` at tt and ss on commit 9f1b17e (2026-12-25, schematic) every one
of the 83 sweep runs went through dynamic gmin stepping, although the sweep gives each
run the held circuit's operating point as `.nodeset` so that Newton finds it in about
five iterations. The phases bench's seeds, which start from the nominal point the same
way, did the same, and six seeds at tt and four at ff printed a recovered
singular-matrix warning on the way.

## Cause

Both benches pick the nodes of the held point by name prefix (`HELD_NODES`). The lists
were written before the lane front ends came in (commit a0eb9fa), and their outputs
`front0` to `front7` match no prefix. The nodeset left those eight nets at zero, so
Newton failed from it every time and the fallback search did the work. The figures
were right, only slow.

## Fix

`"front"` is in both lists. No osc run and no seed goes to gmin stepping at any
corner, and the warnings are gone. The osc bench fell from about 6 to 3.4 to 3.9
CPU-minutes a corner and phases by about 20 CPU-seconds a corner (side-by-side runs
in `doc/attempts/ci-budget.md`, "Third cut: osc" and "Third cut: phases"). A test in
each bench's tests builds the bench's deck and checks that the held nodes cover every
net between its instances, so a new block that adds a net fails there.
