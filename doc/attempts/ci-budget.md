# CI budget: the pfd bench

CI took 62.9 minutes and 424.7 CPU-minutes in the fresh-clone run of 2026-12-23, against
30 minutes and 200 CPU-minutes. The pfd bench was one of its larger parts at 14 to 18
minutes a corner, all of it one ngspice run after another. This note covers what was
done to the pfd bench alone. The loop, lockdet and pfd_mc benches were not touched.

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

# CI budget: the phases, noise, osc, window and lockdet benches

The plan gives phases, noise and model about 30 CPU-minutes over three corners, and
osc, pump, pump_mc, lockdet and window about 20. In the CI run on 4159ac4 phases and
noise alone took about 11 CPU-minutes a corner, and osc, window and lockdet about 10.
Each of the five benches was run at tt and ss on commit 7884a8c (before) and on this
branch (after), one bench at a time, with `/usr/bin/time -v signoff sim ... BENCH
--corner C`. Other sessions' runs shared the machine throughout, at a load of about 9
on 8 cores for the tt runs before and about 6 for the rest, so the minutes run high
against CI's and the tt savings come out larger than they are. At ss each bench's run
before and after went back to back, and those pairs are the better measure. At ff the
osc, window and lockdet benches were run before and after, and phases and noise after
only. Every figure is from the schematic.

| Bench | Corner | Before, wall / CPU minutes | After, wall / CPU minutes | CPU |
|---|---|---|---|---|
| noise | tt | 7.3 / 8.5 | 4.4 / 5.3 | -38% |
| noise | ss | 8.0 / 9.0 | 5.5 / 6.4 | -28% |
| phases | tt | 5.2 / 8.8 | 3.2 / 5.5 | -38% |
| phases | ss | 4.8 / 8.7 | 3.6 / 6.4 | -27% |
| osc | tt | 6.0 / 6.0 | 3.1 / 3.1 | -49% |
| osc | ss | 5.8 / 5.9 | 4.2 / 4.2 | -28% |
| window | tt | 7.2 / 7.2 | 4.0 / 4.0 | -44% |
| window | ss | 4.8 / 4.8 | 3.4 / 3.4 | -29% |
| lockdet | tt | 4.1 / 4.1 | 1.7 / 1.7 | -60% |
| lockdet | ss | 3.4 / 3.4 | 1.7 / 1.7 | -50% |
| osc | ff | 3.4 / 3.4 | 2.5 / 2.5 | -27% |
| window | ff | 5.5 / 5.5 | 3.6 / 3.6 | -34% |
| lockdet | ff | 3.1 / 3.1 | 1.5 / 1.5 | -50% |
| phases | ff | not run | 2.6 / 4.5 | |
| noise | ff | not run | 3.9 / 4.6 | |

CPU minutes are the user and system time of signoff and its children. The noise and
phases benches run two decks at a time, so their CPU time exceeds their wall time. At
ss the five benches together went from 31.8 to 22.1 CPU-minutes.

## noise

At tt the bench spent 263 of its 505 CPU-seconds in the five injector decks that give
beta (free run, placed free run, two pulses and the pulse at the null, 51 to 56 s
each), 147 in the two kick runs and 75 in the eight ring runs of the band search and
fit. The .noise decks took 18 s. At ss the injector decks took 294 s, each after both
gmin stepping methods had failed.

| Change | Effect |
|---|---|
| The injector decks are the pfd bench's own, with its 2 ps lead-in to 1.4 ns and its first free run to 2.5 ns (`pfd.measure_band_lead_in`), run through its `BandSolver`, which goes to source stepping at once after a deck whose gmin stepping failed | each deck about a fifth shorter, and at ss one failed gmin search in place of five |
| The pulse at the null is left out, because beta comes from the two pulses alone (`measure_band(..., null=False)`) | four decks in place of five |
| Kicks 1.5 cycles apart in place of 2, still 32 kicks of 1 fC with alternating signs | 11,392 steps a kick run in place of 14,592 |

The injector decks took 126 s at tt and 164 s at ss after the change. Beta read 0.5701
at tt both times and moved from 0.3870 to 0.3869 at ss, as the lead-in moved it in the
pfd bench.

The kick spacing changes which kick lands where in the cycle. With 2 + 1/32 periods
from kick to kick the 32 phases are reached in order, and with 1.5 + 1/32 in the order
17k mod 32. The set of phases is the same, but the kicks are placed on the target
period while the ring runs 0.02% fast, so a point lands up to 0.01 of a cycle (2.5 ps)
away from where it landed before. On the ISF's flanks, about 30 rad/pC over 0.06 of a
cycle, single samples moved by up to 2 rad/pC. The shift between kicks settled to 0.02%
of the largest step at tt and ss (0.04% before), so what moved is the 32-point
sampling of the flanks, not the settling. The flicker corner moved by -16% at tt and
+20% at ss, which shows the size of that sampling error. rj_ps moved by 1.1% at tt and
1.0% at ss, against the 3.5 ps limit (2.5 ps stretch), and no share moved by more than
1.3 points. The band, vctrl, Kvco, Kbias, Icp and the kick runs' frequency did not move.
At ff, run after only, rj_ps read 0.5474 ps and beta 0.6016.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| rj_ps | 0.7041 | 0.6962 | 1.1491 | 1.1379 |
| share_ring_pct | 40.874 | 39.599 | 45.882 | 44.814 |
| share_bias_pct | 38.091 | 38.963 | 36.761 | 37.507 |
| share_nbias_filter_pct | 17.62 | 18.024 | 15.13 | 15.437 |
| share_filter_pct | 1.478 | 1.512 | 1.199 | 1.223 |
| share_injector_pct | 1.48 | 1.434 | 0.688 | 0.672 |
| share_pump_pct | 0.38 | 0.389 | 0.277 | 0.283 |
| share_divider_pct | 0.077 | 0.079 | 0.063 | 0.064 |
| beta | 0.5701 | 0.5701 | 0.387 | 0.3869 |
| rj_free_ring_ps | 27.312 | 25.783 | 33.351 | 33.282 |
| isf_rms_rad_per_pc | 13.214 | 12.893 | 19.2 | 18.76 |
| flicker_corner_khz | 11.797 | 9.914 | 4.965 | 5.968 |
| l_1mhz_dbc | -88.24 | -88.48 | -85.48 | -85.67 |
| l_10mhz_dbc | -108.29 | -108.52 | -105.5 | -105.69 |
| l_total_1mhz_dbc | -106.53 | -106.54 | -101.45 | -101.46 |

## phases

At tt a seed's run took 1,834 steps, and its operating point about 770 Newton iterations
of gmin stepping (2.2 of 23 s, with the deck run alone). Read again from the seeds'
records of the run before, the bench's figures over two measured cycles after the three
skipped differ from the four-cycle ones by at most 0.005 ps, and the runs can end 0.5 ns
earlier.

| Change | Effect |
|---|---|
| Two measured cycles in place of four | every run two cycles shorter, a seed 1,434 steps in place of 1,834 |
| The seeds start from every node of the nominal operating point, found once in a deck of its own (`held.sp`), and try Newton before gmin stepping | a few iterations for each seed's operating point |

The 20 seeds stay. The search's runs are shorter too, so at tt the secant ended 0.01 mV
from the run before. The row phase_spacing (ss) moved from 1.2649 to 1.2696 ps against
2 ps, and duty_cycle from 0.648 to 0.652% at ss against 2%. The seeds' figures at ss
are the ones the records of the run before give for two cycles, to four digits, so the
Newton start moved nothing. At ff, run after only, phase_err_ps read 1.1252 ps and
duty_err_pct 0.505%.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| band | 9 | 9 | 5 | 5 |
| vctrl_mv | 336.81 | 336.8 | 332.5 | 332.5 |
| f_ghz | 3.9999 | 3.9998 | 4 | 4 |
| phase_err_ps | 1.2015 | 1.1998 | 1.2649 | 1.2696 |
| duty_err_pct | 0.49132 | 0.49183 | 0.64828 | 0.65159 |
| phase_sigma_ps | 0.53447 | 0.5356 | 0.57751 | 0.57783 |
| phase_sigma_own_ps | 0.34058 | 0.34161 | 0.39183 | 0.3916 |
| duty_sigma_pct | 0.25631 | 0.25655 | 0.2825 | 0.28255 |
| phase_err_nominal_ps | 0.0054287 | 0.0058996 | 0.030124 | 0.032034 |
| duty_err_nominal_pct | 0.020701 | 0.021024 | 0.14224 | 0.14537 |
| duty_err_nominal_b0_pct | 0.036273 | 0.040314 | 0.336 | 0.33924 |
| duty_err_nominal_b16_pct | 0.013663 | 0.013816 | 0.051908 | 0.052757 |
| duty_err_nominal_b31_pct | 0.0036625 | 0.0047447 | 0.033016 | 0.033198 |
| phase_worst_seed | 2 | 2 | 14 | 14 |
| phase_worst_phase | 3 | 3 | 1 | 1 |
| duty_worst_seed | 4 | 4 | 13 | 13 |
| f_seed_min_ghz | 3.9593 | 3.9592 | 3.9595 | 3.9595 |
| f_seed_max_ghz | 4.0283 | 4.0282 | 4.0254 | 4.0254 |
| sim_steps_total | 54967 | 42916 | 54596 | 42570 |

## osc

The sweep is one deck of 83 runs. At tt each run's operating point took about 750
Newton iterations of gmin stepping, 1.4 s of a 3.2 s run. The runs differ only in the
band bits and vctrl, so the bench now finds the operating point of the whole sweep
circuit once (ring held, band 0, 0.45 V, `held.sp`, by the old path), gives every node
of it to the sweep as `.nodeset`, and lets Newton try first. Each run's operating point
then takes about five iterations. Three runs at tt, none at ss and three at ff went on
to gmin stepping. The transients are the same: every printed figure, sim_steps_total included,
came out the same at tt, and at ss overlap_pct read 51.586 against 51.587%, the largest
move of the 83 frequencies being 1.2e-8 of itself. At ff every figure came out the same.
So the rows tuning_low and tuning_high did not move, and band_overlap moved by 0.001
points at ss.

## window

At tt the window deck took 280 s for 22,462 steps and the band choice 150 s for fourteen
ring runs. The record showed that the two windows measured after 1 ns open at 18 and 34
periods (the first window at 2.1 to 2.3 periods at tt and ss), while the run went on to
53 periods for a third window that was never read.

| Change | Effect |
|---|---|
| The run ends 37 periods after the start, two periods after the second measured window opens, counted from a first window at three periods | 9,264 and 6,181 steps at 3.2 and 4.8 GHz in place of 13,314 and 9,148 |
| The band is found by stepping from the line's guess toward the target only (`pfd.refine_band`), in place of trying both neighbours of each band | ten ring runs in place of fourteen at tt and thirteen at ss |

Every figure but window_minutes, the window deck's own time, came out the same at tt, ss
and ff, and so did the row window_margin.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| lead_ps_3g2 | 77.48 | 77.48 | 69.25 | 69.25 |
| lag_ps_3g2 | 22.94 | 22.94 | 32 | 32 |
| lead_ps_4g8 | 43.47 | 43.47 | 34.95 | 34.95 |
| lag_ps_4g8 | 22.96 | 22.96 | 32.04 | 32.04 |
| margin_ps | 22.94 | 22.94 | 32 | 32 |
| window_minutes | 4.662 | 2.533 | 3.199 | 2.268 |

## lockdet

The vmon deck ran 137 reference cycles at a 2 ps cap, about 274,000 steps at 0.66 ms,
and took 182 s at tt. Each of the five case decks took 12 s for 6,821 steps. Both decks
stand still between the clock's active spans. The 2 ps cap now holds only inside spans
that come back every reference period (`benches/step_window.va`): in a case from
0.95 ns before each reference edge to 1.15 ns after it, which holds the clock bursts,
the window and the gated edges, and in the vmon deck around the clock's rise, its fall
and vctrl's move. Between them the step may grow to 20 ps. The vmon deck then takes
102,872 steps and 57 s at tt, and a case deck about 4,300 steps and 8 s. Every decision,
trip point and count came out the same at tt, ss and ff, so the rows lockdet_decisions and
vmon_decisions did not move, and at tt no output edge of the vmon deck or of the +T/4
case moved by 0.001 ps.

## Time-outs

The time-outs in `signoff/gigainject.toml` are at least twice the longer wall time of
tt and ss above: osc 9 minutes (raised from 8, which was under twice the 5.8 minutes at
ss before), phases 8 (from 12), window 9 (from 12), lockdet 4 (from 6). The noise bench
keeps 12 against 5.5 minutes at ss.
