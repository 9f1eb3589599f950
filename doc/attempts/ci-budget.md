# CI budget: the pfd and pfd_mc benches

CI took 62.9 minutes and 424.7 CPU-minutes in the fresh-clone run of 2026-12-23, against
30 minutes and 200 CPU-minutes. The pfd bench was one of its larger parts at 14 to 18
minutes a corner, all of it one ngspice run after another. The first cut below was
made to the pfd bench alone. The second, further down, shares operating points across
the decks of both benches.

## Where the time went

The run at tt on commit dd1fd38 (`signoff sim ... pfd --corner tt`, schematic, machine
shared with other runs) took 18.1 minutes of wall time and 18.1 CPU-minutes. The times
per deck come from the log times in its run folder.

| Decks | Count | Steps each | Minutes |
|---|---|---|---|
| anchor and neighbour bands, 2 ps cap to 2 ns | 9 | 1,032 | 2.9 |
| band decks, 1 ps cap to 2.7 to 3.1 ns | 15 | 2,800 to 3,130 | 9.8 |
| PFD decks, 10 ps cap, 10 or 14 reference cycles | 3 | 8,560 to 12,190 | 5.4 |
| pump DC sweep, the same deck each time | 3 | | 0.05 |

In the PFD decks both gmin stepping methods fail before source stepping finds the
operating point, which takes about 10 s of each deck at tt. In the band decks at ss the
same happens (17 of a 20 s search), while at tt and ff gmin stepping works.

## What went in

| Change | Saving | Effect on the figures |
|---|---|---|
| Decks that need no result of each other run two at a time, each band and each PFD deck in a folder of its own | wall time about halved | none, the decks are the same |
| Band decks take a 2 ps cap up to 1.4 ns, then 1 ps (`benches/step_after.va`) | about a fifth of each band deck | see below |
| The first free run of a band stops at 2.5 ns in place of 3.1 ns | about 0.6 ns of 1 ps steps a band | f_ring only, by at most 0.016% of its target at tt |
| After a band deck whose gmin stepping failed, the rest go to source stepping at once | about 17 s a band deck at ss | crossings moved by at most 0.01 fs at ss, 0.6 fs at tt |
| The pump DC sweep runs once | two 1 s decks | none |

At ff band 13's first free run collapsed in the 2 ps lead-in (0.66 ns, trouble at
`xbias.enb`). The bench then runs that whole band again at 1 ps, so that the free and
the injected runs keep the same step. That costs the band about its old time.

## Figures before and after

Every figure the bench printed at tt was compared with the run before the change. The
bands, beta, the pulse width and every PFD figure came out the same to the printed
digits. The largest moves were 0.005 ps in the null gap and static offset (band 9),
0.002 ps in x_null and 0.016% of target in f_error_pct. The row static_phase_error
read 0.09138 ps both times against 5 ps. Against the static-offset budget of 3.5 ps
the largest static offset (1.25 ps) moved by 0.001 ps.

At ss and ff the run before was made from the same commit in a scratch copy, side by
side with the other corner. At both corners the bands and static_err_ps came out the
same (0.5457 ps at ss, 0.0517 ps at ff) and the PFD figures did not move. The largest
moves were in the null gap and static offset, 0.014 ps at ss (band 8) and 0.029 ps at
ff (band 19), with beta within 0.0001 and f_error_pct within 0.014 points. That is less
than a tenth of the margin of the largest static offset (1.16 and 0.99 ps) to 3.5 ps.

| Corner | Before, wall / CPU minutes | After, wall / CPU minutes | static_err_ps | Largest static offset, before / after |
|---|---|---|---|---|
| tt | 18.1 / 18.1 | 8.4 / 15.9 | 0.0914 / 0.0914 | 1.246 / 1.245 ps |
| ss | 23.3 / 23.3 | 8.3 / 15.6 | 0.5457 / 0.5457 | 1.146 / 1.160 ps |
| ff | 22.9 / 22.9 | 10.4 / 18.6 | 0.0517 / 0.0517 | 0.982 / 0.994 ps |

The before runs at ss and ff shared the machine with each other and with other runs,
so their minutes run high against the 14 to 17 minutes of earlier runs. The after run
at ff includes band 13's collapsed lead-in and its second run at 1 ps.

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| PFD deck at a 50 ps cap between the edges, the 10 ps cap held 0.1 ns before to 0.4 ns after each reference edge | steps 12,189 to 8,839 and Newton iterations 40,975 to 34,452 at band 9, but 127 s against 133 s, because each iteration's device evaluation took 3.6 ms against 2.8 ms. static_err_ps moved by 0.003 ps and the worst charge error by 0.23 points. Left out because it saved no time | the 4 GHz PFD deck at tt, run side by side both ways, scratch |
| PFD deck's operating point by source stepping alone | 10.4 to 1.3 s at tt and 5.3 to 0.9 s at ff, but at ss the search ended in "Transient solution failed" with no data rows and no error line, so every ss deck would lose 8.8 s before its normal search. About 14 s saved over three corners, not worth the extra path | operating-point decks at tt, ss and ff, scratch |
| Anchor runs to 1.6 ns in place of 2 ns | band 30 at tt gives fewer than two rising crossings after 0.7 ns | the anchor waves of the tt run before, read again |

## In CI

In the fresh-clone CI run of 2026-12-23 on commit 4159ac4 the pfd bench's run folders
span 10.9, 10.0 and 13.2 minutes at tt, ss and ff, from file times, with the whole spec
group sharing the machine. The whole CI still took 66.1 minutes and 397.9 CPU-minutes,
because the loop bench (44 to 52 minutes a corner) sets the spec group's wall time.
Since that commit every bench reads "Transient solution failed" in an ngspice log as a
failed operating point, where before only the pfd bench did.

## Second cut: pfd_mc

The plan gives the pfd and pfd_mc benches 40 CPU-minutes together over three corners.
pfd_mc took about 75 of them in CI, 11.6 to 14.0 minutes a corner on two workers. The
design review (R62) asks for its cut from the work that does not depend on the seed.

### Where the time went

The runs before the cut were made on commit 7884a8c (`signoff sim ... pfd_mc`,
schematic, 2026-12-24) with the machine shared with other runs. They took 11.0 minutes
of wall time and 20.3 CPU-minutes at tt, and 11.6 and 21.0 at ss. The seconds per deck
come from the file times in the run folders.

| Decks | Seed | Count | Time points each | Seconds each, tt | Seconds each, ss |
|---|---|---|---|---|---|
| anchor runs, 2 ns at 2 ps | no | 5 (tt), 4 (ss) | 1,032 | 20.4 | 41.1 |
| nominal placing, free, two plan and one injected run | no | 5 | 907 to 989 | 18 to 23 | 19 to 23 |
| nominal gate deck | no | 1 | 460 (tt), 403 (ss) | 5.6 | 20.0 |
| PFD zero, 8 reference cycles | no | 1 | 6,908 (tt), 5,938 (ss) | 87 | 102 |
| refc run without injection, to 1.2 ns | yes | 20 | 632 | 16.0 | 14.4 |
| injected run at the nominal null, to 1.76 ns | yes | 20 | 920 (tt), 932 (ss) | 22.0 | 18.8 |
| gate deck, one edge pair to 0.35 ns at 1 ps | yes | 20 | 459 (tt), 405 (ss) | 8.3 | 7.8 |

The seeds' decks took three quarters of the CPU time (930 of 1,226 s at tt). Seed 1's
three decks at tt were run again with an operating point of their own ahead of the
transient. Source stepping alone took 723 to 777 Newton iterations and 2.6 to 3.2 s,
against 8.5 s (gate deck) to 20.3 s (injected run) for the transient, and the start and
parse of ngspice took 0.1 s. Newton from the nominal run's operating point as a
nodeset took 9 and 8 iterations (0.30 and 0.12 s) and landed on the same point within
0.6 mV. At ss the nominal gate deck and the PFD zero went through both gmin methods,
and then the 1 Gohm shunt, before their points were found, and every anchor run lost
about 20 s in gmin stepping that failed.

### What went in

| Change | Saving | Effect on the figures |
|---|---|---|
| Every band deck, nominal and seeds, searches from the anchor run's operating point at its band by nodeset, and every seed's gate deck from the nominal gate deck's. Source stepping alone and then the deck's own search follow where Newton fails | about 3 s a deck, 60 decks a corner, and no gate deck falls back at ss or ff | see below |
| One run of 10 ps at band 16 finds the operating point that every anchor run starts from. Newton went from band 4's point to band 16's in 6 iterations | at ss the anchors took 21 s each against 41 s, for a 23 s start run | the same band at both corners |
| The refc run stops 0.25 ns after its edge (was 0.4 ns), the placing run 0.5 ns (was 0.95 ns) and the gate deck at 0.28 ns (was 0.35 ns) | a tenth to a fifth of those runs | none. refc rises 141 ps (tt) and 147 ps (ss) after the edge, fbg 82 and 92 ps. Each seed's figures recomputed from the waves of the runs before, cut at the new stops, moved by at most 0.0001 ps |
| The seeds' refc runs and gate decks, which need no plan, are queued while the nominal plan runs | wall time only | none |

### Figures before and after

Every seed's figures were compared with the run before, seed by seed
(`pfd_mc_seeds.csv` in the run folders). The after runs are on this branch's last
commit.

| Corner | dtau | x_null | gate skew | PFD zero | static offset | static_offset_mc, before / after |
|---|---|---|---|---|---|---|
| tt | 0.0001 | 0.0005 | 0.0009 | 0.0009 | 0.0009 | 2.094 / 2.094 ps |
| ss | 0.0001 | 0.0001 | 0.0011 | 0.0011 | 0.0012 | 1.753 / 1.753 ps |
| ff | 0.0001 | 0.0000 | 0.0001 | 0.0000 | 0.0001 | 2.119 / 2.119 ps |

The table gives the largest move of any seed in ps. Against the row's 3.5 ps the
largest move is under a thousandth. The seeds' gate decks now all take the nominal
gate deck's state of the lock detector's latches, where before three states turned up
among the seeds at tt. That moved seed 1's skew by 0.0008 ps. At ff a first run after
the cut read 2.312 ps, because two seeds' runs from the nodeset collapsed at the 2 ps
cap and went to 1 ps (doc/failures/pfd-mc-nodeset-collapse-ff.md). Such a run now goes
again at 2 ps with source stepping alone first, and the ff row above is from that.

| Corner | Before, wall / CPU minutes | After, wall / CPU minutes |
|---|---|---|
| tt | 11.0 / 20.3 | 6.4 / 11.8 |
| ss | 11.6 / 21.0 | 9.1 / 16.0 |
| ff | 9.1 / 16.7 | 7.6 / 14.4 |

The machine ran at a load of 4 to 8 from other runs throughout, and the same deck
took up to a quarter more or less time from one run to the next. The PFD zero, the
same deck before and after, ran 16% (tt), 22% (ss) and 16% (ff) faster in the after runs, so
part of the fall comes from a lighter load. The seconds by deck, from file times:

| Decks | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| start run and anchor runs | 102 | 79 | 164 | 107 | 92 | 68 |
| nominal band decks | 103 | 62 | 101 | 89 | 81 | 56 |
| nominal gate deck | 6 | 5 | 20 | 16 | 5 | 4 |
| PFD zero | 87 | 73 | 102 | 80 | 77 | 65 |
| seeds' refc runs | 320 | 157 | 288 | 200 | 245 | 172 |
| seeds' injected runs | 440 | 262 | 376 | 345 | 311 | 292 |
| seeds' gate decks | 167 | 63 | 157 | 68 | 111 | 67 |
| all decks | 1,226 | 702 | 1,210 | 907 | 923 | 725 |
 The first form of the cut, which also gave the PFD
zero a nodeset, took 7.8 minutes and 14.3 CPU-minutes at tt and 7.0 and 12.6 at ss.
With the pfd bench below, the two benches still take about 30 CPU-minutes a corner in
these runs (38 to 39 before), where the plan gives them 40 over three corners.

### Tried and left out

| Attempt | Result | Run |
|---|---|---|
| Injected runs stopped 2.25 periods after the pulse in place of 2.75 | about 7% of each injected run. x_null and the static offset moved by up to 0.021 ps at tt and 0.033 ps at ss (the row's worst seed at ss 1.753 to 1.721 ps), and by 0.045 and 0.060 ps at 2.0 periods. Left out, because the shift is not settled to better than 0.03 ps that early | the waves of the runs before, cut at the stop and read again |
| The PFD zero from the nominal gate deck's nodeset | moved the zero by 0.11 ps at ss, because Newton found the point under the 10 Gohm shunt where the deck's own search ends under 1 Gohm. Left out (doc/failures/pfd-mc-nodeset-shunt.md) | after run at ss, first form |
| The PFD zero without the ±5 ps cycles, or without its last zero cycle | the zero moved by 0.09 and 0.025 ps at tt. Left out | the charges of the run before, fitted again |
| Fewer ngspice starts by merging decks | the start and parse take 0.1 s of a 4 to 20 s deck. Not done | seed 1's decks at tt |

Not tried: a seed's refc run and injected run have the same sources up to inj_en at
0.55 ns, about half of the refc run. ngspice-45 lists `snsave` and `snload` for a
transient snapshot, which could carry that shared start into both runs and save about
5 s a seed, if a snapshot can be resumed with its reference and enable sources
changed.

## Second cut: pfd

### Where the time went

The run before the cut was made on commit 7884a8c at tt and ss (`signoff sim ... pfd`,
schematic, 2026-12-24, machine shared with other runs).

| Decks | Count | Time points each | Seconds, tt | Seconds, ss |
|---|---|---|---|---|
| anchor runs, 2 ns at 2 ps | 9 (tt), 8 (ss) | 1,032 | 185 | 203 |
| band decks, 2 ps lead-in then 1 ps, to 2.5 to 2.8 ns | 15 | 1,833 to 2,494 | 540 | 472 |
| PFD decks, 10 or 14 reference cycles | 3 | 8,563 to 12,189 | 401 | 291 |
| pump DC sweep | 1 | 21 | 1 | 2 |

The five decks of a band and its anchor run share their circuit and sources up to the
priming edge, so they share one operating point, and the bands differ only in their
band lines. The PFD decks keep their own searches, for the reason given under pfd_mc
above, and because the band 30 deck's own search put the pump's internal switch nodes
at the other rail from the band 9 point.

### What went in

The anchor runs start from the start run's operating point, as in pfd_mc, and every
band deck from its band's anchor run. The BandSolver stays behind them for a deck
whose Newton search fails, and for one whose step collapses after it, so that such a
deck meets the band's 1 ps rerun only where its own search would have.

### Figures before and after

| Corner | Before, wall / CPU minutes | After, wall / CPU minutes | static_err_ps | Largest static offset |
|---|---|---|---|---|
| tt | 10.1 / 18.7 | 10.9 / 20.7 | 0.09138 / 0.09138 | 1.245 / 1.245 ps |
| ss | 8.9 / 16.7 | 7.5 / 14.2 | 0.5457 / 0.5457 | 1.16 / 1.16 ps |

At tt and ss every figure the bench printed came out the same to the printed digits.
The CPU time at tt rose because the machine was busier. The three PFD decks, which are
the same in both runs, took 465 s against 401 s, and the anchor and band decks 773 s
against 725 s, while the operating points saved come to about 2.5 s a deck over 25
decks. At ss, where the PFD decks took 293 s against 291 s, the anchor runs took 118 s
with the start run against 203 s, and the band decks 402 s against 472 s. At ff only
the run after the cut was made (7.9 minutes, 14.6 CPU-minutes). It met the row at
0.0517 ps, and anchor band 29 collapsed at 2 ps from the nodeset and from its own
search, then ran at 1 ps, as it did before the first cut. No run before this cut was
made at ff, so its figures there are not compared. The window figures come from the window bench, which this cut does not touch.
