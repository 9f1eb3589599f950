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

# CI budget: the flow, model and logic benches and the faults

The plan gives the logic and flow benches 12 CPU-minutes together, the phases,
noise and model benches 30, and the faults 20 of serial wall time after the spec
group. This part covers the flow, model and logic benches and the four faults.
Every run below is `signoff sim signoff/gigainject.toml BENCH --corner tt` on the
schematic (the model bench also at ss and ff), from commit 7884a8c (before) and
from the same commit with the changes here (after), on 2026-12-24. The flow and
logic benches have no corners. The machine was shared with three other sessions'
runs (load 6 to 8 on 8 cores) all through, so the minutes run high and vary by
10 to 20% from run to run. The CPU minutes are user and system time of the whole
`signoff sim` command (`/usr/bin/time -v`).

| Bench | Before, wall / CPU minutes | After, wall / CPU minutes |
|---|---|---|
| flow | 18.5 / 17.9 | 14.8 / 14.8 |
| model, tt | 8.0 / 7.8 | 6.8 / 6.6 |
| model, ss | 7.9 / 7.8 | 6.2 / 6.2 |
| model, ff | 8.9 / 8.8 | 6.6 / 6.4 |
| logic | 10.4 / 10.2 | 7.7 / 7.5 |
| logic_cases (new) | | 0.31 / 0.21 |

## The flow bench

The flow spent 11 of its 18 CPU-minutes in the detailed router and 2 in the
global router. Each of the 16 OpenROAD steps also reads the slow and fast
Liberty of three threshold flavours (30 files) before it starts, about 15 s a
step, so the steps that do little (macro placement with no macros, the density
fill with fill off, the fill cells) still cost 14 to 20 s each.

| Step | Before, CPU s | After, CPU s |
|---|---|---|
| synthesis (three steps) | 34 | 30 |
| floorplan (four steps) | 78 | 73 |
| placement (five steps) | 102 | 103 |
| CTS | 31 | 33 |
| global route, with its pin access (83 and 76 s) | 115 | 103 |
| detailed route | 611 | 462 |
| fill cells, fill, GDS merge, final report | 77 | 58 |

In the detailed router, before, pin access took 96 s of CPU, the first pass
208 s (475 violations), the second 235 s (24), the third 42 s (1) and the
guide-tile pass 1 s (0).

| Change | Effect |
|---|---|
| `DETAILED_ROUTE_ARGS` with `-no_pin_access`, the other arguments as the flow gives them | the detailed router takes the access points that the global route step found and stored, in place of a second search of about 100 s. The violation counts of every pass came out the same (475, 24, 1, 0) |
| `REPORT_CLOCK_SKEW = 0` | the skew reports of CTS, global route and the final report go, no figure reads them |

| Figure | Before | After |
|---|---|---|
| setup_slack_ns | 0.011447 | 0.011447 |
| setup_slack_slow_ring_ns | 0.02602 | 0.02602 |
| hold_slack_ns | 0.016068 | 0.016068 |
| setup_slack_fast_ns | 0.035259 | 0.035259 |
| hold_slack_slow_ns | 0.027863 | 0.027863 |
| route_violations | 0 | 0 |
| cells, area_um2 | 2847, 334.03 | 2847, 334.03 |
| power_slow_mw, power_fast_mw | 0.555, 0.828 | 0.555, 0.828 |
| wall / CPU minutes | 18.5 / 17.9 | 14.8 / 14.8 |

Every figure is the same to the printed digit, so the routed design did not
change. Part of the drop from 17.9 to 14.8 CPU-minutes is the load, which
slowed the detailed router's passes by different amounts in the two runs. The
flow stays over the 12 CPU-minutes that it shares with the logic bench. The
passes of the detailed router and the Liberty reads are what is left, and we
found no flow setting that shortens them without changing the placement or the
routes, and so the slacks.

## The model bench

At tt the bench spent 7.4 of its 7.8 CPU-minutes on transistor runs: the
injector's five decks at the band picked (4.4 minutes of wall time, 14,564 time
points), sixteen ring runs to 3 ns at a 2 ps cap (2.3 minutes, 24,128 points),
the bias start-up run to 600 ns (0.7 minutes) and the pump and preset decks
(1 s). The model's cold start took 0.5 minutes.

| Change | Effect |
|---|---|
| The injector decks take the pfd bench's lead-in (2 ps cap to 1.4 ns, then 1 ps) and its first free run to 2.5 ns, with its fallback to 1 ps where a deck collapses in the lead-in (`pfd.measure_band_lead_in`, shared with the pfd bench) | 10,473 time points in place of 14,564 |
| A ring run stops three periods after its two skipped edges, with 10% to spare on a period bound from the bands already run at the lowest control voltage, and runs again to 3 ns where it holds too few edges. The fit bands 0 and 31 go first, so that they bound the rest | 17,524 time points in place of 24,128. In the before run's waves, three periods after the skipped edges read within 0.01% of the whole 3 ns run |
| The bias start-up run stops at 350 ns in place of 600 ns | the final value is read over the last tenth of the run, and the filtered nbias settled by 123 ns at tt and 173 ns at ss |

| Figure | Before | After |
|---|---|---|
| lock_us | 2.2765 | 2.2765 |
| nbias_settle_ns, nbias_wait_margin_ns | 123.45, 89.88 | 123.45, 89.88 |
| crossover_mhz, phase_margin_deg | 4.177, 62.15 | 4.178, 62.15 |
| band, ring_band | 9, 9 | 9, 9 |
| beta, lock_range_ps | 0.5701, 9.145 | 0.5701, 9.146 |
| injection null (log) | -1.012 ps | -1.007 ps |
| drift_at_inj_ps | 1.2910 | 1.2930 |
| vctrl_final_mv | 335.916 | 335.923 |
| fit_check_pct | -0.138 | -0.141 |
| transistor / wall / CPU minutes | 7.42 / 7.96 / 7.76 | 6.35 / 6.78 / 6.52 |

At ss and at ff the before and after runs went side by side. No ring run needed
its second try at 3 ns at any corner.

| Figure at ss | Before | After |
|---|---|---|
| lock_us | 2.1845 | 2.1845 |
| nbias_settle_ns, nbias_wait_margin_ns | 173.05, 40.28 | 173.05, 40.28 |
| crossover_mhz, phase_margin_deg | 5.429, 60.46 | 5.439, 60.44 |
| band, ring_band | 5, 5 | 5, 5 |
| beta, lock_range_ps | 0.3870, 5.149 | 0.3869, 5.147 |
| injection null (log) | -0.957 ps | -0.966 ps |
| drift_at_inj_ps | 0.5590 | 0.5520 |
| vctrl_final_mv | 332.596 | 332.606 |
| fit_check_pct | -0.367 | -0.368 |
| transistor / wall / CPU minutes | 7.45 / 7.86 / 7.75 | 5.79 / 6.20 / 6.12 |

| Figure at ff | Before | After |
|---|---|---|
| lock_us | 2.1845 | 2.1845 |
| nbias_settle_ns, nbias_wait_margin_ns | 82.95, 130.38 | 82.95, 130.38 |
| crossover_mhz, phase_margin_deg | 3.623, 55.51 | 3.621, 55.50 |
| band, ring_band | 19, 19 | 19, 19 |
| beta, lock_range_ps | 0.6017, 10.817 | 0.6016, 10.814 |
| injection null (log) | -0.740 ps | -0.769 ps |
| drift_at_inj_ps | 0.6866 | 0.6905 |
| vctrl_final_mv | 364.899 | 364.876 |
| fit_check_pct | -0.014 | 0.014 |
| transistor / wall / CPU minutes | 8.42 / 8.84 / 8.77 | 5.96 / 6.61 / 6.40 |

The rows lock_time and nbias_wait did not move at any corner. The largest
moves are 0.029 ps in the injection null at ff, 0.007 ps a cycle in the drift
before inj_en at ss and 0.2% in the crossover. fit_check_pct at ff is the larger
of two errors of nearly equal size, -0.010% at 0.25 V and +0.014% at 0.45 V
after against -0.014% and +0.010% before, so its sign changed. The
injector decks lost 28% of their time points but only 14% of their time,
because the 2 ps steps of the lead-in take more Newton iterations each.

## The logic bench

The logic bench fits the model at tt as the model bench does, with more ring
bands for its cases, and then runs nine closed-loop cases. Before, the fit took
7.8 minutes (26 ring runs, the injector's five decks, pump and preset) and the
cases 2.3.

| Change | Effect |
|---|---|
| The ring runs and the injector decks as in the model bench | see above |
| The fit's check runs (band picked at 0.25 and 0.45 V), whose figure the logic bench does not print, are left out | two ring runs |
| The reset test and the logic-only cases also run alone as the bench `logic_cases` (`benches/logic.py --cases-only`, row `logic_cases`, 18 s with signoff's start) | the logic fault is caught there, see below |

| Figure | Before | After |
|---|---|---|
| failures, unknown_outputs | 0, 0 | 0, 0 |
| fitted beta, lock range, injection null | 0.5701, 9.145 ps, -1.012 ps | 0.5701, 9.146 ps, -1.007 ps |
| fitted periods at vmid | | within 0.01 ps of before at every band |
| loop_cold_start_200, _250, _300: locked from | 2.726, 2.272, 1.820 us | 2.726, 2.276, 1.820 us |
| loop_half_step_below_9 | band 9, locked from 2.306 us | band 10, locked from 2.241 us |
| loop_reference_hit, at the end | +0.70 ps from the null | +0.69 ps from the null |
| transistor / model / wall / CPU minutes | 7.84 / 2.30 / 10.4 / 10.2 | 5.49 / 1.92 / 7.7 / 7.5 |

All nine closed-loop cases and all 37 logic-only cases pass in both runs, with
the same checks. The half-step case sits between bands 9 and 10 by design and
accepts either, and the 0.0005% change in the fitted band 10 tipped it to the
other one. The other cases ended on the same bands.

## The faults

Each fault was applied with `patch -p1` to a copy of the worktree with the
changes here (`rsync` without build folders), and the bench of the row it names
was run at tt in that copy. signoff reruns a row at every corner, so a fault on
a bench with corners costs three runs of it.

| Fault | Row | Before | After | Caught at tt |
|---|---|---|---|---|
| cp_amp_inputs_swapped | pump_mismatch | pump bench, unchanged | pump bench, unchanged | 0.75 minutes of wall time and 1.35 CPU-minutes (two workers), mismatch_pct 200 against 1% |
| ctrl_loss_at_one_count | logic_bench, now logic_cases | whole logic bench, 10.4 minutes at tt | logic_cases, 0.35 minutes | failures 2 (no_loss_on_one_fast, no_loss_on_one_slow) |
| ring_bank_bits_reversed | lock_time | model bench, 8.0 minutes at tt | model bench, 5.1 minutes at tt | no lock_us: the controller never held lock, ended on band 29 with vctrl at 700 mV, and the ring fit is off by -37 to +87% at the bands measured outside it |
| flow_ring_period_in_ns | flow_setup | flow bench, 18.5 minutes | flow bench, 12.9 minutes | setup_slack_ns -0.755 ns |

The before column is the clean bench's run at tt above, which a fault run
repeats. Counted in series at three corners where the bench has them, the four
faults come to about 31 minutes of wall time on this machine against about 55
before, and about 32 CPU-minutes against 55. That is still over the plan's 20.
The ring fault still moves the model's row, through the fitted ring and the
controller's search on it. A guard on the fit (the fit is off by 37 to 87% at the
bands measured outside it) would stop the bench after its ring runs, in about
2 of the 5 minutes, but then no model run would show the fault, so it was not
added. The flow fault changes only the slow-ring period that the final report
times against, but no shorter bench reads the constraints.

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| Bias start-up run at a 0.2 ns cap in place of 0.1 ns | "Timestep too small" at 15.7 ns (node ring_en), during the ring_en ramp | the after run's startup.sp at tt with the cap changed, scratch |

# CI budget: the loop bench

The plan gives the loop bench 60 CPU-minutes over three corners, about 20 a corner.
In the fresh-clone CI run on commit 4159ac4 it took 44.0, 51.9 and 44.9 minutes at
tt, ss and ff, and `make wires` on the same cells counted 107,580, 112,640 and 107,540
transistor time steps. Its transistor part was a band search on the ring, an
alignment run of the macro, a first probe at 2 ps steps (six cycles from 8 ps off the
null, about 19,000 steps), two probes at the closed run's 1.25 ps (four cycles each,
about 15,000 steps), and a closed run of 17 cycles (about 44,000 steps).

Every run below is `signoff sim signoff/gigainject.toml loop --corner C` on the
schematic on 2026-12-24, the three corners side by side on a machine shared with
other benches (load 5 to 9 on 8 cores), so their minutes run high by about a third
against an idle machine (a 1.25 ps step of the closed deck took 18.5 ms alone and
27 to 30 ms in these runs).

## What went in

| Change | Effect |
|---|---|
| One equilibrium probe at the closed run's steps in place of three: two cycles held at the reference period, two with vctrl released on the filter, then three held at a period 1 ps longer. The shifted cycles' decay gives beta, the two held segments give the slope of charge against the ring's drift, and the secant on that slope from the released cycles' charge gives the equilibrium (`equilibrium`) | about 26,000 probe steps in place of about 49,000. The slope is measured over a 1 ps drift, where two probes 0.04 to 0.3 mV apart had read it flat |
| The closed run has six cycles before the step and seven after it at tt and ff, nine at ss, or more where beta says so (`after_step_cycles`) | 13 or 15 cycles in place of 17 |
| Macro runs find their operating point by source stepping alone first, then with larger iteration limits, and only then by the usual search, whose two gmin stepping methods fail at tt and ss | the alignment run's operating point took 4 s in place of 27 s at tt; at ss the usual search failed on the probe and closed decks where source stepping with larger limits took 21 to 35 s |
| Probe and closed run go at 2 ps from their operating point up to three quarters of a period before the first counted edge, and the placing of the reference counts the ring at each step's frequency (`placed`, `FINE_LEAD`) | about 1,000 steps a run at tt and 2,000 at ss |
| The records stop an eighth of a period after the last reference edge in place of half a period | about 1,200 steps a run |
| The closed run holds vctrl until a quarter period before the jitter window (`RELEASE_LEAD`) | the window starts at the probe's equilibrium; see `doc/failures/loop-release-kick.md` |

The probe's beta comes from a decay of about 1 ps at 1.25 ps steps (0.59, 0.56 and
0.54 at tt, ss and ff in loop5), where the old first probe's decayed from 8 ps at
2 ps steps (0.57, 0.42 and 0.63 in CI). It also sets the jitter gate (Icp times
0.2 ps over beta), which is 0.040 fC at ss against 0.054 before.

## Runs

| Run | Change | tt, wall minutes / steps | ss | ff |
|---|---|---|---|---|
| loop1 | one probe of three and four cycles, seven cycles after the step everywhere, release at cycle 0 | 32.6 / 78,817 | 36.8 / 83,126 | 34.1 / 78,832 |
| loop2 | probe of two and three cycles, operating point by source stepping first, coarse lead, nine cycles after the step at ss | 27.7 / 71,548 | 33.2 / 78,826 | 29.3 / 71,566 |
| loop3 | closed run holds vctrl through cycles 0 and 1 | 23.7 / 71,548 | 27.9 / 78,826 | 24.7 / 71,564 |
| loop4 | release a quarter period before the window, op by source stepping with larger limits second | 19.5 / 71,551 | 21.4 / 78,829 | 21.1 / 71,565 |
| loop5 | probe on the closed run's bench switch, with two released cycles | 20.2 / 77,987 | 21.9 / 85,265 | 21.5 / 78,001 |

| Figure | CI on 4159ac4, tt / ss / ff | loop1 | loop2 | loop3 | loop4 | loop5 |
|---|---|---|---|---|---|---|
| locked | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| dj_pp_ps | 4.379 / 2.382 / 4.494 | 4.424 / 2.397 / 4.514 | 4.387 / none / 4.493 | 4.371 / none / 4.495 | 4.370 / 2.399 / 4.488 | 4.325 / 2.352 / 4.439 |
| net_charge_fc | 0.0063 / -0.0295 / -0.0038 | 0.0142 / -0.0355 / -0.0006 | 0.0075 / -0.0422 / -0.0045 | 0.0090 / -0.0385 / -0.0053 | 0.0106 / -0.0366 / -0.0034 | 0.0012 / 0.0107 / -0.0106 |
| model_err_pct | 16.97 / 10.66 / 15.74 | 17.11 / 9.71 / 15.82 | 17.00 / 10.30 / 15.73 | 16.96 / 10.26 / 15.75 | 16.94 / 10.20 / 15.72 | 16.77 / 10.48 / 15.51 |
| beta | 0.572 / 0.420 / 0.634 | 0.642 / 0.592 / 0.592 | 0.666 / 0.606 / 0.602 | 0.666 / 0.606 / 0.602 | 0.666 / 0.606 / 0.602 | 0.590 / 0.558 / 0.544 |

"none" is a window over its charge gate, where the bench gives no jitter (2.42 and
2.41 ps would have been read). loop3 moved only the release, so its step counts equal
loop2's, and the time between them is the machine's load. loop4's ss window (-0.0366
against a 0.0373 fC gate) passed by 2% only, and loop5 found why: the probe had held
vctrl through a resistor and the closed run through a switch, so their operating
points were found by different paths (`doc/failures/loop-release-kick.md`). loop5 is
the bench as it stands, at about 20 to 22 minutes a corner on the shared machine,
against 44 to 52 in CI before, and still over the plan's 20.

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

# CI budget: after the lane front ends

The fresh-clone CI run of 2026-12-24 on commit 27c534f, the first with the lane front
ends, took 63.0 minutes and 389.4 CPU-minutes, against 46.8 and 314 in the run on
b580513 before them. The front ends add devices to every deck that holds the ring, and
a transient's cost follows the devices; beyond that, three benches spent time on runs
that gave nothing.

## Where the time went

| Bench | CPU minutes, run on 6b14f8f | CPU minutes, run on 27c534f | What grew |
|---|---|---|---|
| osc | 11.6 | 34.3 | the step cap went from 4 to 2 ps for every run, because three slow-band runs at ff stalled at 4 ps (`doc/failures/front-end-step-collapse.md`) |
| pfd_mc | 53.7 | 57.2 | at ff 28.0 against 15.1 at tt: 20 band runs collapsed at 2 ps from the nodeset, ran again at 2 ps with source stepping, collapsed again, and only then ran at 1 ps |
| phases, noise, window | 52.9 | 64.8 | the larger decks |
| loop | 95.6 | 95.2 | at tt and ss the probe and closed run each failed two operating-point searches before the third found it, about 95 and 70 s of the probe and closed run at tt |

The faults took 34 CPU-minutes (pump_mc 3.7, logic_cases 0.2, flow 11.2, model at
three corners 18.8).

## What went in

| Change | Run | Effect |
|---|---|---|
| The osc sweep keeps 4 ps and runs a stalled run again at half its step inside the deck (`spice.retry_lines`) | osc at ff alone, 800d0d8: 7.8 minutes, 466 CPU-s and 23,176 steps, with b14_v450, b8_v250 and b9_v250 run again at 2 ps; the CI run's 2 ps deck alone beside it 10.3 minutes and 601 CPU-s | figures within 0.6% of the 2 ps deck (`doc/failures/front-end-step-collapse.md`) |
| A pfd_mc band run that collapses from the nodeset goes straight to 1 ps | the CI run on 27c534f: none of the 20 reruns under source stepping ran through | the same final decks at ff, so the same figures (`doc/failures/pfd-mc-nodeset-collapse-ff.md`) |

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| The probe and closed run try Newton from the alignment run's operating point first | at tt the probe deck's operating point took 0.6 s against 6.6 s for the usual search and matched it within 6 uV on every node (the CI run's tt probe deck, alone), and the loop at tt and ff gave the CI figures again (tt: dj_pp_ps 1.4074, model_err_pct 10.34). At ss the probe's first cycles put +0.268 fC into the hold against +0.187 fC from the point that source stepping found, the equilibrium came 35 uV lower, and the closed run's net charge, 0.0371 fC a cycle, was over the 0.0331 fC gate, so no jitter was given and det_jitter and lane_jitter were not measured. Taken out again. The two starting points differ in the PFD's state (`doc/failures/loop-pfd-start-state.md`), which belongs to the issue on sturdy operating points | `signoff sim loop` at tt, ss and ff on 3556d83, 2026-12-24 |

## In CI

The fresh-clone CI run of 2026-12-24 on commit 71f7da2 ended SIGNOFF PASS in 67.4
minutes and 414.3 CPU-minutes, against 63.0 and 389.4 on 27c534f. The osc bench took
23.6 CPU-minutes against 34.3, with the same three runs at ff going again at 2 ps, and
pfd_mc at ff ran no band run twice at 2 ps. The benches whose code did not change moved
by -12% (phases) to +13% (flow) against the run on 27c534f, and the faults' runs by +28
to +41% (flow 856 against 669 CPU-s, the model bench 1,467 against 1,126, the pump
308 against 219), so the machine ran slower in this run's second half, and the cuts
do not show in the total. pfd_mc at ff took 32.1 CPU-minutes against 28.0 while
running fewer decks.

The same code, on commit f1641cc (only documents and pending rows changed since
71f7da2), ran again in a fresh clone beside the project on 2026-12-25: SIGNOFF PASS in
58.7 minutes and 370.5 CPU-minutes, the benches 331.3 (osc 24.7, pfd_mc 47.5, loop
92.1) and the faults 37.2. Against the run on 27c534f (389.4) that is 19 CPU-minutes
less, but two runs of the same code (71f7da2 and f1641cc) differ by 44, so the cut is within the run-to-run
spread.

# Third cut: model

The model bench spends almost all of its CPU time in ngspice: the ring runs over the
bands, the injector's five decks at the band that the search picks, the bias start-up
run and the model's cold start in d_cosim. The fault ring_bank_bits_reversed runs the
bench again at every corner, so each minute cut here counts about twice in CI, and the
logic bench fits its model and runs its closed-loop cases through the same code.

## Where the time went

The runs before the cut were made on commit 9f1b17e on 2026-12-25 (`signoff sim
signoff/gigainject.toml model --corner C`, schematic, run folders model_before_tt,
model_before_ss and model_before_ff), two at a time, with other sessions' runs on the
machine (load 5 to 8 on 8 cores). The seconds of each deck run from its deck file to
its log.

| Decks | tt, s | ss, s | ff, s | Time points, tt / ss / ff |
|---|---|---|---|---|
| ring runs (16, 17 and 18 of them) | 126.6 | 143.6 | 159.7 | 17,474 / 19,982 / 17,035 |
| injector decks at the band picked (5) | 216.6 | 259.9 | 253.2 | 10,522 / 10,505 / 14,007 |
| bias start-up, 350 ns at a 0.1 ns cap | 30.2 | 36.9 | 30.4 | 3,514 each |
| pump DC sweep and preset switches | 1.2 | 1.3 | 0.8 | |
| model cold start | 24 | 29 | 24 | about 368,000 model steps |
| whole bench, CPU | 392 | 462 | 473 | |

Each injector deck searched its own operating point. We ran that search alone (the
inject_b*_0 deck of each before run, stopped after two steps) and against a nodeset
from the first deck's point:

| Corner | Own search, CPU s | From the first deck's point, CPU s | How the own search gets there |
|---|---|---|---|
| tt | 3.5 | 0.27 | dynamic gmin stepping |
| ss | 13.3 | 0.29 | both gmin methods fail, then source stepping |
| ff | 3.1 | 0.29 | dynamic gmin stepping |

The five decks hold the same circuit and sources up to the priming edge, so the search
gave the same point five times over. The rest of each deck is transient steps. At ff
band 17's first free run collapsed in the 2 ps lead-in, and the whole band then ran at
1 ps, as in the pfd bench (14,007 time points against about 10,500). The ring run of
band 0 at 450 mV collapsed at 2 ps there and ran again at 1 ps.

The cold-start deck had no `.save`, so ngspice kept every node of the model and its
bridges at each of about 368,000 steps. The tt deck of the before run took 29.9 CPU
seconds as it was and 22.1 with only the eleven traced vectors saved, the two running
side by side, and both wrote the same trace byte for byte.

## What went in

| Change | Saving | Effect on the figures |
|---|---|---|
| The injector decks after the first at a band search their operating point from the first deck's by nodeset (`from_first_deck` in `benches/model.py`). Where Newton fails from it, or the step collapses after it, the deck goes to its own search, as the pfd bench's band decks do from their anchor run | four searches a corner, about 13 s at tt, 52 s at ss and 11 s at ff | none, see below |
| The bias start-up run stops at 300 ns in place of 350 ns | 500 of its 3,514 time points, about 5 s a corner | none. The waves of the before runs, cut at 300 ns, gave the same settling times at every corner. Cut at 275 ns, the one at ss came 0.2 ns early |
| The cold-start deck saves only the vectors it writes (`model/cold_start.py`) | about a quarter of each model run, 6 to 8 s in this bench and about 0.5 minutes over the logic bench's cases | none, the same trace |

The logic bench shares the first and the third change.

## Figures before and after

The after runs were made on commit 76af47a (model_after3_tt, model_after3_ss and
model_after3_ff). Every figure the bench printed came out the same at tt, ss and ff,
so no row moved.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us | 2.2125 | 2.1845 | 2.2565 |
| nbias_settle_ns, nbias_wait_margin_ns | 123.55, 89.78 | 173.15, 40.18 | 83.05, 130.28 |
| crossover_mhz, phase_margin_deg | 4.103, 62.06 | 5.413, 60.49 | 3.601, 55.4 |
| band, ring_band | 8, 8 | 4, 4 | 17, 17 |
| beta, lock_range_ps | 0.602, 11.429 | 0.4822, 7.803 | 0.6003, 12.16 |
| drift_at_inj_ps | 1.2786 | 0.164 | 1.1985 |
| vctrl_final_mv | 354.37 | 330.41 | 369.62 |
| fit_check_pct | -0.127 | -0.302 | -0.008 |

The comment lines of the log also match, ring frequencies, fit and injection null
included, except the offsets of e over the last eight reference cycles, which moved by
up to 0.004 ps at ss. Those are read from the model run and feed no figure. In the
cold-start decks the ring table and shape are the same to every digit, and beta, the
lock range and the injection null agree to six digits (beta 0.4821604 against 0.4821612
at ss).

## CPU time

| Corner | Before, CPU minutes | After, CPU minutes | Ring runs (the same decks), before / after, s | Injector decks, before / after, s |
|---|---|---|---|---|
| tt | 6.53 | 5.40 | 126.6 / 109.6 | 216.6 / 171.4 |
| ss | 7.70 | 5.11 | 143.6 / 119.8 | 259.9 / 142.4 |
| ff | 7.89 | 6.02 | 159.7 / 123.3 | 253.2 / 190.1 |

The CPU minutes are user and system time from `bench_time.txt`. The ring runs, the
same decks before and after, took 13 to 23% less time in the after runs, so the
machine was that much less loaded, and most of the fall in the totals is the load.
From the operating points and the cold start measured alone, and the start-up run's
time points, the cut comes to about 0.4 CPU-minutes at tt and ff and 1.1 at ss, and
about as much again in the faulted runs. An earlier form with the first two changes
only (commit 193d287, model_after2_tt, model_after2_ss and model_after2_ff) gave the
same figures at every corner too, and took 6.73, 6.57 and 8.43 CPU-minutes, on a
machine that ran the ring runs 17% slower at tt, 2% faster at ss and 11% slower at ff
than the before runs.

## The faulted run

The fault was applied with `patch -p1` to copies of the worktree at 9f1b17e and at
76af47a (`rsync` without build folders), and the model bench ran at tt in each
(model_fault_before_tt and model_fault_after3_tt). Both logs are the same line for
line but for times. The controller never held lock, ended on band 29 with vctrl at
700 mV, and no lock_us was printed, so the row lock_time still fails. The bench took
4.83 CPU-minutes and 4.9 minutes of wall time against 6.37 and 6.5. Its ring runs,
the same 17 decks in both, took 116.3 s against 144.3 s, so the machine ran about a
fifth faster in the after run and most of the fall is the load. Its injector decks at
band 28 took 133.9 s against 185.2 s.

## The logic bench

The logic bench at tt ran before (from a copy of commit 9f1b17e, model_logic_before_tt)
and after (on 76af47a, model_logic_after3_tt). Its log came out the same line for line
but for its minutes: failures 0, every case with the same checks and bands, and beta
0.6020, lock range 11.429 ps and injection null -0.454 ps at band 8. It took 7.21
CPU-minutes against 8.91. Its ring runs, the same decks, took 142.4 s against 169.0 s,
so part of that is the load again. Its injector decks took 159.7 s against 205.1 s,
and its model cases 2.04 minutes of wall time against 2.42.

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| Every ring run after the first searched from the operating point of the nearest run so far, by band and then by vctrl | the search alone took 0.17 s against 1.1 s at tt, about 15 s a corner. At ff band 0 at 450 mV then ran through at 2 ps, where from its own search it collapsed and went to 1 ps, and read 7.65948 GHz against 7.67182 GHz. Band 15 at 367.5 mV, from a point that matched its own to six digits, took 856 steps against 853 and moved by 0.004%. At tt and ss no printed ring frequency moved, but drift_at_inj_ps moved from 1.2786 to 1.2784 and from 0.164 to 0.163. Taken out | model_after_tt, model_after_ss and model_after_ff (stopped in its injector decks) on 38332a1 |

Not tried: the first ring run (band 0 at 250 mV) goes the whole 3 ns because no band
run before it bounds its period, and takes about 900 time points more than a bounded
run would. A shorter first run would read its frequency over fewer periods, so the fit
would change. The collapse of band 17 in the lead-in at ff costs about a minute, but
the band's figures at ff come from its 1 ps decks.

We ran the model bench at tt, ss and ff before and after, the faulted bench at tt
before and after, and the logic bench at tt before and after. We did not run `signoff
run`, `make test` or CI. The bench's tests and every test that imports the files
changed (`tests/test_model.py`, `tests/test_cold_start.py`, `tests/test_logic.py` and
`tests/test_logic_outside.py`) pass.

# Third cut: pfd and pfd_mc

Both benches cost most at ff, where many band runs collapse at the 2 ps cap and run
again at 1 ps. The collapses come at about 0.27 ns, with "trouble at xbias.enb",
during the priming reference pulse. The 1 ps runs that follow give the figures and
stay. What this cut removes is the 2 ps runs that were bound to collapse.

## Where the time went

The runs before the cut were made at ff on commit 9f1b17e (`signoff sim ... --corner
ff`, schematic, 2026-12-25), with the machine shared with about six other runs. pfd_mc
took 13.0 minutes of wall time and 24.2 CPU-minutes (`pfd_mc_before_ff`), and pfd 12.5
and 22.8 (`pfd_before_ff`). The seconds per deck come from file times and count the
last try of each deck only.

| pfd_mc decks at ff | Count | Time points | Seconds | Collapsed at 2 ps before it |
|---|---|---|---|---|
| start run and anchor runs | 5 | 6,145 | 125 | anchors 4 and 17, under both searches |
| nominal band decks, all at 1 ps | 5 | 8,695 | 169 | all five |
| nominal gate deck | 1 | 427 | 6 | |
| PFD zero and pump sweep | 2 | 7,752 | 96 | |
| seeds' refc runs | 20 | 15,869 | 316 | 9 |
| seeds' injected runs | 20 | 23,828 | 461 | 6 |
| seeds' gate decks | 20 | 8,498 | 90 | |

| pfd decks at ff | Count | Time points | Seconds | Collapsed at 2 ps before it |
|---|---|---|---|---|
| start run and anchor runs | 9 | 11,273 | 219 | anchors 4, 10 and 17, under both searches |
| band decks (bands 11 and 26 with the lead-in, band 17 at 1 ps) | 15 | 35,288 | 680 | band 17's first free run, under both searches |
| PFD decks | 3 | 32,832 | 391 | |
| pump sweep | 1 | 21 | 1 | |

A run that collapses costs about 10 s of CPU at ff: about 150 time points up to
0.27 ns, and then about 1,400 Newton iterations at the last time point while ngspice
cuts the step down to 2.5e-24 s (the nominal placing run alone, with `rusage`). pfd_mc
lost 24 such runs at ff and pfd 8.

## What went in

| Change | Bench | Saving at ff |
|---|---|---|
| A band run whose circuit, nodeset, step and sources match a run of the same folder that collapsed, up to well after that collapse, raises the earlier error in place of running (`pfd.KnownCollapses`), and goes on to 1 ps as before | pfd_mc | 10 runs (the nominal's free, plan and injected runs after its placing run, and six seeds' injected runs after their refc runs), 99 CPU-s |
| A band whose anchor run went to 1 ps runs at 1 ps at once, without the 2 ps lead-in (`pfd.band_figures`) | pfd | band 17's first free run, twice |

The band runs of one pfd_mc folder share everything at least up to inj_en at 0.55 ns,
except for the stop time, which does not set the step while it is at least 100 time
steps long. Up to that time they take the same time points, so a collapse at 0.27 ns
comes again exactly. A breakpoint can shorten ngspice's steps up to ten step caps ahead
of it, because the first step after a breakpoint is held to a tenth of the gap to the
next one, so the collapse must lie at least 20 step caps before the first difference
between the decks. At ff seed 3's refc run and a copy of it with the injected run's
sources both collapsed at 0.275 ns, and their waves up to that point were the same to
the last digit. Three seeds' refc runs (8, 11 and 14) collapsed later than 0.51 ns, so
their injected runs were still run at 2 ps, and they ran through, before and after the
cut. Each of the ten runs left out was run alone afterwards, at 2 ps, to measure its
cost. Every one collapsed after 156 or 157 time points, as its earlier run did, in 7.0
to 14.1 s of CPU.

The pfd bench's change rests on one observation at ff, band 17, where the anchor and
the first free run both collapsed under both searches. The lead-in decks and the anchor
run share sources and the 2 ps cap up to 1.4 ns, but not their first step, so a band
whose anchor collapsed could in principle run through the lead-in. It would then run at
1 ps throughout. The first cut measured that change at ff as at most 0.029 ps in the
null gap, and no row reads the band figures.

## Figures before and after

At ff every figure that pfd_mc printed came out the same, and `pfd_mc_seeds.csv` was
the same in every digit for the nominal and all 20 seeds (static_offset_mc 2.235 ps
both times). The pfd bench printed 108 figures at ff, and all but the three PFD decks'
wall times (pfd_minutes) came out the same, as did the three charge tables.

| Corner and bench | Before, wall / CPU minutes | After, wall / CPU minutes | Runs |
|---|---|---|---|
| pfd_mc, ff | 13.0 / 24.2 | 13.3 / 24.9 | `pfd_mc_before_ff` on 9f1b17e, `pfd_mc_after_ff` on 00f34fc |
| pfd, ff | 12.5 / 22.8 | 11.5 / 21.3 | `pfd_before_ff` on 9f1b17e, `pfd_after_ff` on 54cf958 |

Both after runs were made on 2026-12-25 on the schematic, on the same machine and
under the same kind of load. The minutes above move with that load more than with the
cut. pfd_mc's final decks, the same in both runs, took 1,323 s of file time after
against 1,263 s before, so the 99 s that the cut removes do not show in its total.
pfd's three PFD decks, also the same, took 291 s after against 391 s before, so most
of its fall is load as well. The saving is the CPU of the runs left out, each run alone
on one core afterwards: 99 s for pfd_mc and 23 s for pfd (11.0 and 11.9 s for band
17's two lead-in tries), together 2.0 CPU-minutes at ff.

At tt and ss the change acts only where a band run collapses. The after runs there
(`pfd_mc_after_tt`, `pfd_after_tt`, `pfd_mc_after_ss` and `pfd_after_ss`, 2026-12-25,
schematic, on 54cf958 and 36cfba9, whose benches are the same) printed no collapse, so
every deck ran as on 9f1b17e. At ss the nominal gate deck and the PFD decks at 3.2 and
4.8 GHz went on after a failed operating-point search, by the fallbacks they had before.
The rows came out as in the CI run on f1641cc, whose bench code is the same as on
9f1b17e. No run before the cut was made at tt or ss here, so the other figures there are
not compared, and the CI minutes below come from a run under a different load.

| Corner and bench | CI run on f1641cc, CPU minutes | After, wall / CPU minutes | Row, CI / after |
|---|---|---|---|
| pfd_mc, tt | 13.9 | 7.4 / 13.6 | static_offset_mc 1.703 / 1.703 ps |
| pfd_mc, ss | 12.5 | 6.5 / 12.1 | static_offset_mc 1.342 / 1.342 ps |
| pfd, tt | 17.2 | 7.3 / 13.6 | static_phase_error 0.09015 / 0.09015 ps |
| pfd, ss | 16.2 | 7.4 / 13.8 | static_phase_error 0.5407 / 0.5407 ps |

In a CI run the cut should save about 2 CPU-minutes at ff and nothing at tt or ss,
within the run-to-run spread of the whole CI. The functions that the loop, model,
noise and window benches take from the pfd bench (again_if_collapsed, measure_band,
measure_band_lead_in, BandSolver, refine_band) did not change, and those benches were
not run here.

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| Resuming a seed's injected run from a `snsave` snapshot of its refc run at the shared start | a snapshot carries the breakpoint list of the deck that made it. In a small RC deck resumed with a changed pwl source, the waves differed from the whole run by up to 2.3e-7 V, and in the band decks the snapshot would lack the injected run's inj_en corner at 0.55 ns and hold the refc run's edge at 0.8 ns. So the waves would not be the same, and it was not taken further | scratch RC decks |
| A seed's band runs at 1 ps at once where the nominal's collapsed | seeds 1 and 2 at ff ran through at 2 ps, so their figures would move | `pfd_mc_before_ff` |

# Third cut: noise

The noise bench took 7.8, 7.5 and 9.0 CPU-minutes at tt, ss and ff in the fresh-clone
CI run of 2026-12-25 on f1641cc. This cut keeps every deck that feeds a figure exactly
as it was and leaves out work that fed none.

## Where the time went

The runs before the cut were made on commit 9f1b17e on 2026-12-25 (`signoff sim ...
noise --corner C`, schematic), at tt and ff in this branch's work tree and at ss in an
export of the same commit. They took 8.07, 8.51 and 8.78 CPU-minutes at tt, ss and ff
(user and system time from `bench_time.txt`). Other sessions' runs kept the machine at
a load of 5 to 8 throughout. The seconds per deck below are wall seconds from the file
times in the run folders. The kick and lane runs go two at a time, so their seconds
are the two decks added up, which is close to their CPU time.

| Decks | Count | Time points each | tt | ss | ff |
|---|---|---|---|---|---|
| ring runs of the band search, 3 ns at 2 ps | 5 (tt), 6 (ss, ff) | 1,508 | 66 | 67 | 73 |
| ring runs of the fit at vmid -+30 mV and the nbias step | 3 | 1,508 | 34 | 37 | 36 |
| kick runs, 32 kicks each | 2 | 11,392 | 147 | 167 | 192 |
| ring .noise deck, 32 instants | 1 | | 37 | 22 | 22 |
| injector decks (free, placed free, two pulses) | 4 | 1,833 to 2,262 | 160 | 167 | 193 |
| lane runs | 2 | 2,808 | 47 | 45 | 34 |
| pump DC sweep, the other .noise decks | 6 | | 5 | 5 | 4 |

Every deck ran once, except at ff, where the first injector deck collapsed in its 2 ps
lead-in after 11 s and the band ran again at 1 ps, as the pfd bench's handling does
(that lost run is not in the table). At ss the first injector deck went through both
gmin stepping methods before source stepping found its point, and the `BandSolver`
then sent the other three straight to source stepping. A ring run's operating point
took about 500 of its 6,800 Newton iterations (the band 8 run at tt, run again alone
with `rusage`), and each instant of the ring's .noise deck about 540, 17,169 in all.

The band search runs every band it looks at for the whole 3 ns, although it only
compares each reading with 4 GHz and with its neighbour's. Only the band it picks needs
the whole run at vmid, because that run is also the middle point of the fit.

## What went in

| Change | Saving | Effect on the figures |
|---|---|---|
| A search run stops once it holds two periods after its two skipped edges: at 2.2 ns where no slower band has been read at that vctrl, otherwise 0.1 ns plus 4.5 periods of the nearest slower band read, since a higher code only adds capacitance | at tt the five search runs take 3,816 time points against 7,540, and the band picked then runs whole as the fit's middle point, so the ring runs take 9,848 against 12,064 | none, see below |
| A reading within 0.2% of 4 GHz, or a choice between neighbours whose distances to 4 GHz differ by less than 0.2% of it, is read again from the whole 3 ns run (`close_calls`), so the search takes the path it took on whole runs. A run that holds too few edges is read from the whole run too | one whole run where it triggers: band 4 at ss and band 17 at ff, both the band picked, whose whole run the fit needs anyway | none |

The short readings lay within 0.017% (tt), 0.022% (ss) and 0.010% (ff) of the whole
runs before, against the 0.2% guard. Band 16 at ss (2.11 GHz) gives its fifth rising edge at 2.00 ns, which
sets the 2.2 ns stop. At tt the search read bands 16, 8, 4, 6 and 7 to 2.20, 1.66,
1.23, 1.23 and 1.23 ns.

## Figures before and after

At tt every printed figure came out the same, and so did `phase_noise.csv` and the
waves of the fit, kick, injector and lane runs and of the .noise decks, byte for byte.
The table gives the row figure and a few of the others at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps (row random_jitter) | 0.6556 | 0.9568 | 0.5457 |
| band, vctrl_mv | 8, 354.304 | 4, 330.719 | 17, 369.697 |
| beta | 0.6020 | 0.4822 | 0.6003 |
| f_ring_ghz | 4.00132 | 4.00134 | 4.00124 |
| isf_rms_rad_per_pc | 12.8889 | 18.7929 | 8.5685 |
| flicker_corner_khz | 11.506 | 6.856 | 31.032 |
| share_ring_pct | 42.141 | 49.608 | 31.451 |

Each value is the same before and after. At ss and ff too every printed figure, the
spectra and every wave file of the fit, kick, injector, lane and .noise decks came out
the same byte for byte, and the search looked at the same bands in the same order
(16 8 4 6 5 3 at ss, 16 24 20 18 17 15 at ff). No figure moved, so there is no table
of moves.

The runs after the cut were made on commit 1bccb89 on 2026-12-25 (`signoff sim ...
noise --corner C`, schematic), one corner after the other.

| Corner | Before, wall / CPU minutes | After, wall / CPU minutes | Ring time points, before / after | Search and fit runs, seconds before / after |
|---|---|---|---|---|
| tt | 6.74 / 8.07 | 5.67 / 7.14 | 12,064 / 9,848 | 100 / 89 |
| ss | 7.00 / 8.51 | 5.25 / 6.47 | 13,572 / 11,128 | 103 / 76 |
| ff | 7.55 / 8.78 | 5.91 / 7.13 | 13,580 / 10,898 | 109 / 83 |

Over the three corners that is 25.4 CPU-minutes before and 20.7 after.

The decks that did not change ran faster or slower with the load by more than the cut
saves, so most of the fall in CPU minutes comes from a lighter machine. At tt the kick
runs took 147 s both times, but the injector decks 129 s against 160 s and the ring's
.noise deck 23 s against 37 s, the same decks with the same results. The saving that
the load does not blur is in the ring time points: 2,216 to 2,682 fewer a corner, at
about 7 ms each 15 to 19 s, or 3 to 4% of the bench, about 0.9 CPU-minutes over the
three corners.

Only `signoff sim` runs of the noise bench and the tests of `tests/test_noise.py` and
`tests/test_plots.py` were run for this cut. `signoff run`, `make test` and the faults
were not run.

## Tried and left out

| Attempt | Result | Run |
|---|---|---|
| Every ring deck after the first search run, and the fit, kick and lane runs, start by Newton from the first run's operating point given as `.nodeset` (6 iterations against about 500), and the injector decks after the first from its point, as in the pfd bench | at tt every printed figure came out the same. At ss share_ring_pct read 49.607 against 49.608, the others the same, because the waves moved below the printed digits (the kick runs' waves differ from the run before). Left out, since that share feeds no row and two runs of one deck here give the same bytes, so the run-to-run spread is zero. The saving was about 1 s a ring deck, and at ss no injector deck ran measurably faster | `signoff sim noise` at tt on 0b4007d and at ss on 8bf79f0, 2026-12-25 |
| The ring's .noise deck with source stepping alone first (`gminsteps=0`), the usual search where that fails | at tt 2,451 Newton iterations for the 32 instants against 17,169 (6.9 against 31.5 CPU-s, the deck alone), with densities within 1e-7. At ss the deck took 116 CPU-s before source stepping failed, and then 25 s the usual way. Left out | the tt deck of the run before, alone, and `signoff sim noise` at ss on 8bf79f0 |
| The ring's .noise deck with Newton tried first, from the previous instant or from a `.nodeset` of the free-running point | most instants met a singular matrix at the tap buffers and went on to gmin stepping, 16,690 and 15,816 iterations against 17,169. Left out | the tt deck of the run before, alone |
| The fit runs stopped three to six periods after the skipped edges, as in the model bench | vctrl moved by 0.05 to 0.10 mV and Kvco by up to 0.006 GHz/V at tt, so vctrl_mv, kvco_ghz_per_v and the kick runs would move. Left out | the tt waves of the run before, read again |

Not tried: the two kick runs are the same deck up to the first kick at 1.5 ns, about
1,200 of their 11,392 time points each. ngspice-45 has `snsave` and `snload`, which
might carry that start into both runs, if a resumed run gives the same bytes as one
run through.

## The phases bench at tt

The phases bench was run once at tt on commit 9f1b17e on 2026-12-25 (schematic, from
an export of the commit) to see where its time goes, and was not changed. It took 5.47
CPU-minutes. The 20 seeds took 223 of its 330 CPU-s (1,434 time points each), the five
search runs 54 s, the three duty-cycle runs 51 s (band 31 alone 3,638 time points) and
the held operating point 1 s. The seeds already start from the nominal point, and the
search runs feed vctrl, so we found nothing to leave out there.

# Third cut: osc

The osc bench took 7.9, 8.5 and 8.4 CPU-minutes at tt, ss and ff in the fresh-clone CI
run of 2026-12-25 on f1641cc. Its 83 runs go in one deck, each from the operating
point of the held sweep circuit given as `.nodeset`, so that Newton finds each run's
point in about five iterations (see the osc part of the first cut above). Since the
lane front ends came in, that start had stopped working.

## Where the time went

In a run at tt on commit 9f1b17e (2026-12-25, schematic, from an export of the
commit) every one of the 83 operating points went through dynamic gmin stepping,
and so did every one at ss. The held nodes (`HELD_NODES` in `benches/osc.py`) leave out
the lane front ends' outputs `front0` to `front7`, which came in with the front ends,
so the nodeset leaves those eight nets at zero and Newton fails from there. In a
cut-down sweep deck with the first run alone, the eight nets added to the nodeset from
`held.log` let Newton find the point with no gmin stepping, in 6.1 CPU-s against 9.1 s.

## What went in

The held nodes took the front-end outputs too (`"front"` added to `HELD_NODES`), in a
scratch copy of commit 9f1b17e. No run went to gmin stepping at tt, ss or ff after
that, against 83, 83 and 86 starts of dynamic gmin stepping before. The runs before and
after at ss and at ff went side by side and shared the load. At tt the run after came
later, on a lighter machine (load 2 against about 5).

| Corner | Before, CPU minutes | After, CPU minutes | Printed figures |
|---|---|---|---|
| tt | 6.54 | 3.69 | all 21 the same, and `tuning.csv` |
| ss | 6.43 | 3.92 | all 21 the same, and `tuning.csv` |
| ff | 5.91 | 2.88 | kvco_b0_v350_ghz_per_v 6.23026 against 6.23027, the other 20 the same, and `tuning.csv` |

Every other figure, sim_steps_total (29,380, 38,088 and 23,176) and the three runs at
ff that went again at half the step came out the same. The one move at ff is in the
sixth digit of a Kvco that feeds no row. Two runs of one deck here give the same
bytes, so the move is over the run-to-run spread, but at 2 parts in a million it is
far inside the solver's own tolerance, and it comes from a start that the sweep was
written to have. The change went in, and it saves 2.5 to 3 CPU-minutes a corner. A test
now checks that the held nodes cover every net between the sweep's blocks, and it
fails on the list without the front ends.

Runs: `signoff sim signoff/gigainject.toml osc --corner C` on 2026-12-25, schematic,
before from the export of 9f1b17e and after from the same export with the one line
changed. The merged commit ran it again at all three corners side by side (3.7, 4.2 and
3.4 CPU-minutes at tt, ss and ff) and printed the same figures as the run after.

# Third cut: loop

The loop bench tries its macro decks' operating-point searches in a fixed order:
source stepping alone, the same with larger iteration limits, the usual search (gmin
stepping before source stepping), the usual search with larger limits, and then the
hold moved by 1 uV and by -50 uV. In `signoff sim loop` at tt, ss and ff on commit
9f1b17e (2026-12-25, schematic, machine shared with three other benches) the searches
that found each deck's point were:

| Corner | Alignment run | Probe | Closed run |
|---|---|---|---|
| tt | first | third | third |
| ss | first | second | fourth |
| ff | first | first | first |

Each failed search costs a whole ngspice start and its search, 20 to 50 s. The closed
run never found its point at an earlier search than the probe, so each macro deck now
starts from the search that found the last macro deck's point and goes back to the
earlier ones only after the later ones fail (`Runs.run` in `benches/loop.py`). The
closed run then skips the probe's failed searches, two at tt and one at ss.

| Corner | Before, wall / transistor minutes | After, wall / transistor minutes | Wall less transistor minutes |
|---|---|---|---|
| tt | 33.50 / 30.82 | 25.11 / 24.06 | 2.68 before, 1.05 after |
| ss | 36.75 / 33.81 | 28.42 / 26.67 | 2.94 before, 1.75 after |

The after runs (`signoff sim loop` at tt and ss on commit 682bbd5) ran on a machine
less loaded than the before runs, so the drop in transistor minutes is load. The time
outside the transistor runs that the bench counts is mostly the failed searches, and it
fell by 1.6 minutes at tt and 1.2 at ss. Every line of the bench's log and every figure
came out the same at both corners, because the closed run's deck and search are the
same as before. At ff nothing changes. The operating points themselves are left for the
work on sturdy operating points (`doc/failures/loop-pfd-start-state.md`).

# Third cut: phases

The phases bench has the osc bench's fault: its held nodes (`HELD_NODES` in
`benches/phases.py`) left out the lane front ends' outputs, so each seed's Newton start
from the nominal point failed and went to dynamic gmin stepping, with a recovered
singular-matrix warning in six seeds at tt and four at ff. With `"front"` added no seed
went to gmin stepping at any corner, and the warnings are gone.

| Corner | Before, wall / CPU seconds | After, wall / CPU seconds |
|---|---|---|
| tt | 259 / 343 | 252 / 319 |
| ss | 260 / 337 | 254 / 330 |
| ff | 271 / 353 | 254 / 319 |

Runs: `signoff sim signoff/gigainject.toml phases --corner C` on 2026-12-25, schematic,
before on commit 27f8ed0 and after with the one line changed, all six side by side.
Every printed figure came out the same but phase_sigma_own_ps at tt, 0.448079 against
0.44808, which feeds no row. The saving is about a minute over three corners, since
the seeds' gmin stepping was a tenth of their runs.

# Third cut in CI

The fresh-clone CI run of 2026-12-25 on commit 60123a3, with every third cut above,
ended SIGNOFF PASS in 44.8 minutes of wall time and 293.9 CPU-minutes, against 58.7
and 370.5 on f1641cc. The spec group took 34.7 minutes, the faults 9.6 minutes and
26.7 CPU-minutes, and every row came out with the same worst figure as before.

| Bench | CPU minutes on f1641cc | CPU minutes on 60123a3 |
|---|---|---|
| loop | 92.1 | 76.9 |
| pfd | 55.0 | 45.3 |
| pfd_mc | 47.5 | 43.1 |
| osc | 24.7 | 10.4 |
| noise | 24.2 | 20.3 |
| phases | 22.2 | 15.4 |
| model | 21.1 | 17.4 |
| flow, unchanged | 12.7 | 10.1 |
| window, unchanged | 12.6 | 11.8 |
| lockdet, unchanged | 4.7 | 3.9 |
| pump, unchanged | 4.3 | 3.3 |
| all benches | 331.3 | 266.4 |

The benches whose code did not change ran 6 to 23% faster, so the machine gave a good
part of the drop. The cuts measured side by side above come to about 20 CPU-minutes:
osc about 8, the loop about 3, the model bench about 2 in the spec group and 1.5 in its
fault, pfd and pfd_mc about 2, phases and noise about 1 each. A 2-core machine would
still need about 150 minutes against CI's 120, so `ci_budget` stays listed.

A second fresh-clone CI run of 2026-12-25, on commit 44d3c08 (only a comment and the
order-building code of the loop's searches changed, with the same order), ended
SIGNOFF PASS in 55.5 minutes and 341.6 CPU-minutes: 301.7 in the benches (loop 89.5,
pfd_mc 54.4, pfd 51.0) and 38.9 in the faults. Its loop, osc and phases logs show the
same searches as the run on 60123a3, and its closed runs took 1,171, 1,348 and 1,236 s
at tt, ss and ff against 965, 1,167 and 1,057 s for the same decks in the runs by
`signoff sim` above, so the machine ran about a sixth slower. Two runs of the same
benches thus differ by 48 CPU-minutes, more than the cuts.
