# Pump: charge-injection compensation on the switch outputs

The specification's pump puts MOS devices on the switch outputs, driven in antiphase to each switch, so that a dummy takes up the channel charge a switch releases. Design review item R19 asks for a form of these that converges at tt, ss and ff in the pump bench. We found a form, four dummies on `out`, with which the pump bench gives its figures at every corner, at the two temperature crossings, with the planted amplifier fault and in the mismatch run, and which keeps the net charge per overlap within its budget. With it, though, the pfd bench's operating point fails at tt, so cp_core still carries no compensation devices.

## Best form found

Each dummy has its drain on `out`, its gate on the complement of its switch's gate, and its source returned to `out` through 1 kΩ:

| Dummy | Type | Gate | Fins | Its switch |
|---|---|---|---|---|
| Mcun | NMOS SLVT | `upb` | 10 | Msun, 27 |
| Mcup | PMOS LVT | `up` | 9 | Msup, 40 |
| Mcdn | NMOS SLVT | `dnb` | 22 | Msdn, 32 (was 27) |
| Mcdp | PMOS LVT | `dn` | 10 | Msdp, 25 (was 24) |

In the reference branch the same devices sit on `vref` with static gates and act there as plain MOS capacitors.

With `out` held, as in the charge decks, a dummy returns all of its own charge over a cycle. It moves the net charge per overlap only through the load its gate puts on the cp_s2d drivers, which shifts the switch edges by fractions of a picosecond. Half-size dummies on `out` alone took the worst net charge from 0.039 to 0.119 fC at ss, so the dummies and the two down switches to `out` were fitted together on the charge decks. Each of two fit steps took one run per fin count and minimised the worst charge over the points run, the last step over 25 points: tt, ss and ff, ss at -40 C, and ff at 125 C and 0.665 V, each at 0.25, 0.35 and 0.45 V and at the lock window's edges and centre (0.376, 0.5 and 0.612 VDD). The up switches and the reference switches kept their fins. The dummies came out at a quarter to two thirds of their switches.

The source return came last, to clear the operating-point failures described below. With 10 Ω it moved no net charge by more than 0.001 fC, and 1 kΩ (0.5 ps with the charge on the source side) moved it by no more than 0.0014 fC more.

The pump bench on cp_core with these dummies (`signoff sim signoff/gigainject.toml pump --corner C --out build/signoff/x_C`, schematic, 0.15 fF wire) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| `qnet_fc_250` | -0.0202 | -0.0268 | -0.0299 |
| `qnet_fc_350` | -0.0332 | -0.0310 | -0.0024 |
| `qnet_fc_450` | +0.0227 | -0.0276 | +0.0349 |
| `qnet_worst_fc` (without dummies) | 0.0332 (0.0370) | 0.0310 (0.0390) | 0.0349 (0.0145) |
| `qnet_fc_window_low` / `_centre` / `_high` | -0.0159 / -0.0332 / +0.0014 | -0.0268 / -0.0338 / -0.0135 | +0.0067 / -0.0087 / +0.0349 |
| `mismatch_pct` (without dummies) | 0.058 (0.085) | 0.357 (0.384) | 0.047 (0.069) |
| `mismatch_pct_window_low` / `_centre` / `_high` | 0.044 / 0.051 / 0.057 | 0.039 / 0.040 / 0.171 | 0.042 / 0.043 / 0.046 |
| `idle_leak_na` (without dummies) | 0.835 (0.279) | 0.631 (0.431) | 0.852 (0.299) |
| decks with recovered singular-matrix warnings, of 14 | 3 | 2 | 2 |

The figures without dummies are the cell before this change on the same bench (`build/signoff/base_C`, which gave no singular-matrix warning). The idle leak rose by about 0.5 nA, which is gate leakage of the dummies from their drives into `out`. Over a 5 ns reference cycle that is 0.003 fC, well inside the net-charge budget.

The crossings and the mismatch run with these dummies (schematic, 0.15 fF wire unless the row says otherwise) give the following. The figures in parentheses are the cell without dummies, from the crossing records of 2026-12-22 and the README's mismatch table.

| Case | Run | `mismatch_pct` | `qnet_worst_fc` | `qnet_fc_window_low` / `_centre` / `_high` |
|---|---|---|---|---|
| ss, -40 C | `pump --corner ss --at temp=-40`, `x_ss_cold` | 0.064 (0.082) | 0.032 (0.033) | -0.016 / -0.027 / -0.011 |
| ff, 125 C, 0.665 V | `pump --corner ff --at temp=125 --at vdd=0.665`, `x_ff_hot` | 0.266 (0.295) | 0.036 (0.095) | +0.036 / -0.025 / +0.004 |
| ss, R and C at 0.8 | `pump --corner ss --at rfac=0.8 --at cfac=0.8`, `x_ss_pas` | 1.74 (1.79) | 0.103 (0.208) | +0.100 / -0.023 / -0.031 |
| ff, R and C at 1.2 | `pump --corner ff --at rfac=1.2 --at cfac=1.2`, `x_ff_pas` | 0.029 (0.044) | 0.066 (0.031) | -0.042 / +0.002 / +0.028 |
| ss, 0.30 fF wire | `pump --corner ss -D wire_ff=0.30`, `x_ss_w30` | 0.357 | 0.088 (0.075) | -0.088 / -0.047 / -0.023 |

The fit covered neither the passive spread nor the doubled wire. The pump mismatch at ss with R and C at 0.8 stays over 1%, as before, for its headroom reason. The net charge there halved, but at ff with R and C at 1.2 (Icp 69 µA) it doubled to 0.066 fC, and with the doubled wire at ss it rose from 0.075 to 0.088 fC. Both are over the 0.05 fC budget, which the corners meet.

| Corner | `pump_mc` worst of 30 seeds (without dummies) | Worst seed | Run |
|---|---|---|---|
| tt | 1.996% (2.03) | 26 | `x_mc_tt` |
| ss | 2.187% (2.22) | 20 | `x_mc_ss` |
| ff | 2.522% (2.55) | 26 | `x_mc_ff` |

With the planted amplifier fault the pump bench reads 200, 199 and 200% at tt, ss and ff (`xf_C`). The mismatch and fault runs were made in a scratch copy of the worktree that carries the same cp_core and benches.

## Why the form is not in cp_core

The pfd bench runs the pump with the PFD and the ring in one transistor deck. With these dummies its first deck at tt stopped (`signoff sim signoff/gigainject.toml pfd --corner tt --out build/signoff/x_pfd_tt`): the operating point of `pfd.sp` failed through dynamic gmin, true gmin and source stepping, with no singular-matrix warning and the trouble named at `xbias.enb`. On the cell without dummies the same deck already needs source stepping after both gmin searches fail (`build/signoff/main_pfd_tt`, a copy of the landed project), so the dummies tipped a deck that was near the edge. We took the dummies out again. The loop, model, noise, logic and pfd_mc benches, which also hold cp_core, were not run with them.

A form for the pump therefore also needs the pfd bench's operating point made sturdy first, or checked against the dummies at every corner.

## Singular-matrix warnings

With drain and source on one node, every deck of the pump bench printed singular-matrix warnings in its operating-point search, about ten in each DC sweep. ngspice named only the dummies' own inner nodes, the inner drain (for example `n.xcp.xcore.nmcun#di`) and the thermal node (`n.xcp.xref.nmcdp#t`), sometimes paired with `vsup#branch`. Nothing else sits on those nodes. The kit's BSIM-CMG has no series resistance (RDSMOD = 0, RGEOMOD = 0, RSHD = RSHS = 0), so the model clamps it to 1 mΩ, and an off dummy with drain and source on one node leaves its two inner nodes tied by 1000 S to that node alone. Every such warning in the normal decks fell inside a gmin search that then completed, so the log check took them as recovered steps. With the planted amplifier fault, though, the operating point of the ff preset deck (`.ic` holding vctrl at 0 V) failed through gmin and source stepping (`Transient op failed, timestep too small`), so the fault gave no figure at ff. Taking away any one of the four dummies, or the copies in the reference branch, let that deck converge, so the failure hung on the exact matrix.

With the source returned to `out` through 10 Ω, the normal decks at tt, ss, ff and the two crossings printed no warning in 28 of 35 decks and one to four recovered ones in the rest, and every deck of the faulted bench at tt, ss and ff reached its end (scratch deck runs `f1r1`). Returning both drain and source through 10 Ω (`f1r2`) failed the faulted ff preset deck again, with no warning printed. The 10 Ω form then met a quieter fault in the mismatch run. At ss, seed 28's first sweep point settled with nbias at 0.3372 V, where every later point and a rerun at `reltol=1e-6` give 0.3350 V, so the up current read 112.1 against 109.1 µA and the seed 3.27%. A tighter tolerance in the pump's DC deck (`reltol=1e-4`) mended that seed, but then the operating point of seed 17 at ff failed outright, so we took it out again.

With the source returned through 1 kΩ the pump bench printed recovered warnings in two or three of its 14 decks at each corner, the faulted bench reached its end at tt, ss and ff (200, 199 and 200%), and the 30 seeds gave their figures at every corner with the default tolerance. That is the best form found. Its source side settles through 1 kΩ in about 0.5 ps, well inside the 15 ps edges.

A lone 14-fin SLVT device with drain and source on one node, fed through 1 MΩ with 1 pF, gate at 0 or 0.7 V, reaches its operating point at tt with and without the pump's solver options, with no warning (scratch decks `small`). So the simulator is not shown to be wrong, and no row rests on it. The warnings follow the exact matrix, so any change to cp_core or to the decks that hold it must go through the pump bench with and without the amplifier fault and through `pump_mc` at every corner.

## Fit and earlier forms rerun with the current log check

The earlier forms were judged by a log check that stopped on any singular-matrix warning. We reran those that had stopped only on such warnings, and the fit steps, from scratch copies of the bench's own decks with only cp_core replaced, under the benches' current log check (folder `build/scratch/runs/NAME/CORNER` of the worktree, not kept). Unless the row says otherwise the switches are the set before this change. Charges are in fC at 0.25 / 0.35 / 0.45 V, schematic, 0.15 fF wire. "Completes" means every deck run reached its end, with any singular-matrix warnings recovered.

| Form | Result | tt | ss | ff | Run |
|---|---|---|---|---|---|
| half-size dummies (14, 20, 14, 12 fins) on `out` and on `rep`, drain tied to source | completes at tt (all decks) and in the DC deck at ss and ff | -0.074 / -0.109 / +0.014 | | | `tiedA` |
| the same on `out` only | completes (DC and charge decks), at -40 C: -0.032 / -0.066 / -0.005, at 125 C 0.665 V: +0.081 / -0.093 / +0.019 | -0.014 / -0.067 / -0.007 | -0.069 / -0.119 / -0.080 | +0.001 / -0.004 / +0.010 | `tiedOut` |
| the same on `rep` only | completes at tt | -0.051 / -0.071 / +0.044 | | | `tiedRep` |
| half-size devices from `out` to `rep` | completes at tt, but in the main core each is a switch from `out` to `rep` | +0.378 / +2.056 / -0.186 | | | `orep` |
| 8-fin devices with the gate on `out` and drain and source on the antiphase drive | completes at tt, ss and ff, fails the faulted ff preset deck | -0.009 / -0.053 / +0.022 | -0.035 / -0.045 / -0.046 | +0.027 / -0.015 / +0.009 | `gout` |
| `tiedOut` with each dummy +6 fins in turn, and the four switches to `out` +2 or +3 fins in turn | sensitivities for the first fit step | | | | `s_*`, `w_*` |
| first fit step, dummies only (14, 14, 23, 14 fins), drain tied to source | completes at every corner, at -40 C: -0.017 / -0.046 / +0.009, at 125 C 0.665 V: +0.134 / -0.001 / +0.056 | +0.006 / -0.028 / +0.016 | +0.015 / -0.022 / -0.024 | -0.009 / +0.005 / +0.023 | `c1`, bench `build/signoff/c1_C` |
| first fit step with the switches to `out` (dummies 9, 10, 22, 14, switches 25, 38, 30, 25) | completes, worst 0.044 fC over the five cases | -0.031 / -0.044 / +0.019 | -0.010 / -0.026 / -0.035 | -0.042 / -0.019 / +0.026 | `d2`, `e0` |
| `e0` with each of the eight fin counts moved in turn | sensitivities for the second fit step, 25 points | | | | `e_*` |
| second fit step (the fins of the best form), drain tied to source | completes in the normal decks, worst 0.036 fC over 25 points, fails the faulted ff preset deck | -0.020 / -0.032 / +0.023 | -0.026 / -0.030 / -0.028 | -0.030 / -0.001 / +0.036 | `f1`, bench `build/signoff/f1_C` |
| the same, drain and source each to `out` through 10 Ω | fails the faulted ff preset deck, with no warning printed | | | | `f1r2` |
| the same, source to `out` through 10 Ω | completes in every deck, faulted or not, but in `pump_mc` at ss seed 28 the first sweep point settled with nbias at 0.3372 V instead of 0.3350 V, 3.27% against 3% | -0.021 / -0.033 / +0.023 | -0.026 / -0.031 / -0.029 | -0.031 / -0.001 / +0.036 | `f1r1`, bench `build/signoff/k_C`, `k_mc_ss` |
| the same with `reltol=1e-4` in the pump's DC deck | seed 28 right (2.197% at ss), but the operating point of seed 17 at ff failed through gmin and source stepping | | | | `build/signoff/m_mc_C` |
| the same, source to `out` through 1 kΩ, default tolerance (best form) | completes in every deck, faulted or not, and in the 30 seeds at every corner | -0.020 / -0.033 / +0.023 | -0.027 / -0.031 / -0.028 | -0.030 / -0.002 / +0.035 | bench `build/signoff/x_C`, `x_mc_C`, `xf_C` |
| half-size dummies on `out`, drain and source each to `out` through 10 Ω | completes at tt, ss and ff (DC and charge decks) | -0.015 / -0.068 / -0.009 | -0.070 / -0.120 / -0.081 | -0.000 / -0.006 / +0.007 | `res2` |
| half-size dummies on `out`, source to `out` through 10 Ω | completes, one recovered warning in 12 decks | -0.015 / -0.068 / -0.008 | -0.069 / -0.119 / -0.081 | +0.001 / -0.005 / +0.009 | `res1` |
| one 16-fin LVT NMOS on `out`, drain tied to source, gate at vdd | completes | -0.003 / -0.037 / +0.018 | +0.001 / -0.039 / -0.039 | +0.007 / -0.005 / +0.014 | `heldv` |
| the same, gate at vss | completes | -0.003 / -0.037 / +0.018 | +0.001 / -0.039 / -0.039 | +0.007 / -0.005 / +0.014 | `helds` |
| one 16-fin NMOS on `out`, drain tied to source, gate on `upb`, LVT | completes | -0.129 / -0.076 / +0.027 | -0.129 / -0.057 / -0.061 | -0.141 / -0.067 / +0.010 | `e1lvt` |
| the same, RVT | completes | -0.114 / -0.067 / +0.029 | -0.112 / -0.045 / -0.057 | -0.122 / -0.053 / +0.014 | `e1rvt` |
| the same, SLVT | completes | -0.139 / -0.083 / +0.022 | -0.141 / -0.069 / -0.070 | -0.153 / -0.072 / +0.008 | `e1slvt` |
| 0.1 fF capacitors from `up` and `dn` to `out` | completes | +0.009 / -0.038 / +0.032 | +0.004 / -0.047 / -0.015 | +0.029 / +0.004 / +0.024 | `lin10` |

The devices with a fixed gate leave the net charge exactly as without them, and a single dummy on one drive moves it by up to 0.16 fC, which is how we know that the dummies act through the drive load and not through their own charge. The KLU run and the forms with their own reference-branch cell were not rerun.

## Earlier attempts

Every attempt below was a scratch copy of cp_core run through the bench script or through scratch copies of its decks (folder `/work/scratch/helperP/runs/NAME/CORNER`), on the schematic. The gates of the dummies sit on the switch drives from cp_s2d (`upb` for the NMOS dummy of the up switch, `up` for its PMOS dummy, and the same for down). Because the reference branch is a second cp_core with `out` and `rep` on one node, every device placed there between `out` and `rep` has its drain on its source in that branch. A run marked "op only" stops each of the seven bench decks after its first analysis.

| Form | Switch set | Result | Run |
|---|---|---|---|
| half-size LVT dummies on `out` (16, 16, 12, 14 fins) and `rep` (16 each), drain tied to source | first | singular matrix in the DC deck at tt, ss and ff | `capsA` |
| the same, on `out` only | first | singular matrix in the DC deck at tt, ss and ff | `capsOutTied` |
| drain and source each tied to `out` through 10 ohm | first | singular matrix in the DC deck at tt, ss and ff | `capsRes2` |
| drain on `out`, source tied to `out` through 10 ohm | first | tt passed the DC deck and failed in `preset_on`, ss and ff singular in the DC deck | `capsRes1` |
| one 16-fin NMOS dummy on `out` | first | op only: singular matrix in 13 of the 21 decks over the three corners | `d2n_ops2` |
| one 16-fin NMOS on `out`, drain tied to source, gate held at vdd or at vss | first | op only: singular matrix in 6 of 21 decks for either gate | `d9`, `d10` |
| the same, with the reference branch on a copy of the first cell (scratch cp.sp) | first | op only: no warning | `d9_rs`, `d10_rs` |
| one 16-fin NMOS dummy on `out`, gate on `upb`, reference branch as above | first | op only: singular matrix in 9 of 21 decks | `e1_rs` |
| as above in RVT, SLVT and SRAM flavours | first | op only: singular matrix in 7, 13 and 12 of 21 decks | `g_rvt_rs`, `g_slvt_rs`, `g_sram_rs` |
| half-size dummies on `out` (14, 19, 14, 12 fins, flavours of the switches), drain tied to source | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_tied` |
| the same, drain and source each to `out` through 10 ohm | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_res2` |
| 8-fin devices with the gate on `out` and drain and source on the antiphase drive | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_gout` |
| half-size dummies from `out` to `rep` | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_orep` |
| `r19_tied` with the KLU solver in place of SPARSE (scratch only, the bench options unchanged) | o3 | singular matrix in the DC deck at tt, ss and ff | `opt_klu` |
| 0.1 fF capacitors from `up` and `dn` to `out` | o3 | charge decks only: singular matrix at ss and 0.45 V, net charge moved by up to +0.024 fC | `sp_lin10` |

The "first" switch set is the LVT set that the cell had before R20, and "o3" is the set of that name in pump-overlap-charge.md, one fit step before the kept one.

Half-size dummies drawn from the pump's own switches also make the overlap worse where the decks ran to the end despite the warnings (`sp_tied` against `sp_o3`, charge decks at all three corners). We read the peak of the running charge into the held output over the overlap from each deck's `i(vout)`. It rose at six of the nine points (for example from 0.29 to 0.53 fC at tt and 0.25 V), and the net charge per overlap moved by up to 0.065 fC at ss. We put this down to the dummy gates, which add load on the cp_s2d drivers.

## What the spike is made of

In the held-output decks of the o3 set, the running charge halfway through the overlap lies between +0.14 and +0.33 fC at 0.25 V and between -0.27 and -0.64 fC at 0.45 V. We read it as the up and down switches turning on at different times, a difference that changes sign across the vctrl range. A fixed capacitor from a switch drive can only shift it by one amount at every vctrl, and 0.1 fF per drive already moved the net charge per overlap by up to 0.024 fC. We left the spike as it is.

The fitted dummies do not shrink the spike either. At tt the most negative running charge over the overlap is -0.53, -0.62 and -0.56 fC at 0.25, 0.35 and 0.45 V with them (scratch `f1r1`, 10 Ω return) against -0.34, -0.51 and -0.49 fC without (`base_copy`). Its shape, about -85 µA for 5 ps as the switches turn on, matches the down current flowing alone before the up current starts, which no dummy on `out` can take back.

## The best form on the present cells

The best form (cp_core as it was before the dummies were taken out) was put back on
the cells of the present injector, lane buffers and nbias filter, with the pfd
bench's PFD deck now running again under the band deck's 1 Gohm shunt where its
operating point fails. Runs of 2026-12-23, `signoff sim signoff/gigainject.toml
BENCH --corner C` on a scratch branch (schematic, 0.15 fF, outputs in
`build/signoff/r19_*` of that branch, not kept):

| Bench | tt | ss | ff |
|---|---|---|---|
| pump, mismatch | 0.058% | 0.357% | 0.047% |
| pump_mc, worst of 30 seeds | 2.00% | 2.19% | 2.52% |
| pfd, worst static offset at the plan's bands | 1.23 ps | 1.34 ps | 0.86 ps |
| pfd, PFD charge gain through zero, worst error | 2.9% | 10.4% | 4.8% |
| loop | locked, 4.52 ps dj, model 17.4% | stopped: the closed run's operating point failed after every retry (trouble at `band1`) | locked, 4.71 ps dj, model 16.3% |

Without the dummies the same benches gave 4.23 and 4.51 ps of deterministic jitter
at tt and ff and a worst charge-gain error of 6.0% at ss (CI run of 2026-12-23).
So the pfd deck's operating point no longer stops the form, but the loop bench's
closed run at ss does, and the charge gain at ss leaves its 10% line. cp_core stays
without the dummies.
