# Loop bench: the PFD's state at the operating point sets the ss equilibrium

Found while trying to shorten the loop's operating-point searches (the attempt under
"CI budget: after the lane front ends" in `doc/attempts/ci-budget.md`). Nothing is
mended yet; the item is listed as `loop_pfd_start_state` in `signoff/pending`.

## What was seen

The probe and closed runs of the loop bench at ss, started by Newton from the
alignment run's operating point (`signoff sim loop --corner ss` on 3556d83,
2026-12-24), put +0.268, +0.200 and +0.137 fC into the hold in their first three
cycles where the CI run on 71f7da2 put +0.187, +0.154 and +0.113 fC. The held
segment's settled charge came out +0.186 fC against +0.140, the equilibrium 35 uV
lower, and the closed run's net charge over the jitter window was 0.0371 fC a cycle,
over the 0.0331 fC gate, so the bench gave no deterministic jitter.

## Where

The two operating points differ at the PFD and the pump (node voltages read from
the two probe logs):

| Node | From the alignment run's point | CI run, source stepping with larger limits |
|---|---|---|
| `xgi.xpfd.qu`, `xgi.xpfd.qd` | 0.665, 0.000 V | 0.368, 0.368 V |
| `xgi.dn` | 0.000 V | 0.665 V |
| `xgi.xcp.rep` | 0.3284 V | 0.3309 V |
| `xgi.xcp.xbuf.cz` | 0.5061 V | 0.5352 V |

In the CI run's operating points the PFD's two flops sit near mid-rail with DN on,
at tt and ff as well as ss, for the alignment, probe and closed runs alike (qu = qd
= 0.372 V at tt, 0.382 V at ff); at ss the alignment run has UP set instead. So each
run starts with a pump pulse whose sign and length come from the solver's path, and
the replica buffer's node `cz`, settled at DC under that pulse, takes several cycles
to recover. The probe reads its held segment inside that recovery.

## What it needs

An operating point with the PFD in reset and both pump switches off, as the macro
is before injection starts, found the same way at every corner. That belongs to the
issue on sturdy operating points for the decks that hold the pump.

## A first look at the reset state

Operating points only (the CI run's probe decks on 71f7da2, cut to 20 ps, run alone,
2026-12-24, not committed as a bench): with `.ic` holding the PFD's qu and qd at 0 and
qbu and qbd at the supply, source stepping alone found the ss point in about the same
time as without, with UP and DN both at 0 V, and `xgi.xcp.rep` and `xgi.xcp.xbuf.cz`
within 0.1 mV of the CI run's point, where UP and DN were both at the supply. So at ss
the pump settles the same with both switches on as with both off, and it was the
alignment run's point, with UP alone on, that moved `cz`. At tt source stepping alone
failed with and without the `.ic` ("trouble with node ref" at the initial time point),
as it does in CI before the bench's third search finds the point.

## Searches on the landed probe decks

Operating points only, on the probe decks of `signoff sim loop` at tt, ss and ff of
2026-12-25 (commit 9f1b17e), each cut to a 4 ps transient at 1 ps, run alone outside the
bench (scratch decks, not kept). "Reset" adds `.ic` holding the PFD's qu and qd at 0 and
qbu and qbd at the supply. "Source alone" adds `.options gminsteps=0`.

| Corner | Search | Seconds | Result | qu | up | `xgi.xcp.xbuf.cz` |
|---|---|---|---|---|---|---|
| tt | usual | 9.5 | dynamic gmin | 0.372 V | 0.700 V | 0.52345 V |
| tt | usual with reset | 7.6 | dynamic gmin | 0 | 0 | 0.52345 V |
| tt | usual with the reset as `.nodeset` | 8.0 | dynamic gmin | 0.372 V | 0.700 V | 0.52345 V |
| tt | source alone, with or without reset | 20 to 27 | source stepping fails, then ngspice's transient operating point fails with NaN on every node | | | |
| ss | usual, or source alone | 20 to 25 | source stepping | 0.368 V | 0.665 V | 0.53516 V |
| ss | either, with reset | 33 to 35 | source stepping | 0 | 0 | 0.53515 V |
| ff | usual | 4.1 | source stepping | 0.382 V | 0.735 V | 0.52714 V |
| ff | usual with reset | 32 | source stepping fails, then the transient operating point fails with NaN | | | |

The "trouble with node ref" that ngspice prints after a failed search names only the
first node of a solution that is NaN everywhere. The `.nodeset` is overridden by gmin
stepping. The reset state moves the pump's replica buffer by under 0.02 mV at tt and
ss, so the pump settles the same whichever state the PFD is in, but at ff the reset
alone loses the point. In the bench the same probe deck found its point only at the
third search at tt and the second at ss, and the closed run at the third (tt) and
fourth (ss), while at ff the first search served both; the source-alone search at ss
that succeeds here failed in the bench's own deck, which differs only in its transient and output
lines, so a failure there also depends on the transient's first steps and not only on
the search.
