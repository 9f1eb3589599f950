# gigainject

gigainject is an injection-locked clock multiplier for ASAP7 at 0.7 V. It takes a
200 to 300 MHz reference, multiplies it by 16, and gives eight phases of a 3.2 to
4.8 GHz clock to a quad of serial-link lanes. A four-stage pseudo-differential ring
is shorted across its first stage once every reference cycle, which resets the
jitter it has gathered. A charge-pump tracking loop holds the ring's free-running
frequency at 16 times the reference, so the injection never has to correct a
standing frequency error. The pump is the mismatch-compensated design with an
active replica branch.

```
ref ─► injector (replica ring stages) ─ pulse ─► switch across ring stage 0
          └─ refc, refd (dummy stage 0) ─► tap buffers ─► edge gates (on) ─┐
                                                                          PFD ─► pump ─► filter ─ vctrl ─► ring
ph0, ph1 ─► tap buffers ─┬──────────────────────────► edge gates (win) ───┘        │
                         └─► div16 (win retimed on tap1) ─► div_out, state lockdet ─► phase_ok
bias ─ nbias ─► nbias filter (shorted in preset) ─► ring footers           vmon ─► vc_low, vc_high
ring ph_k and ph_k+4 ─► lane buffer pair ─► lanes (10 fF each)
```

## Results

Every figure below comes from the schematic (transistor cells with 0.15 fF of
wire on every local net, no layout), in the runs of 2026-12-22 named at the end of
this section, unless the run column says otherwise. The 0.30 fF column is the
layout stand-in, where every local net carries twice the wire load; it gives the
worst figure over the corners the row is judged at, and the corner. The loop
bench's figures come from its transistor run or from the fitted model, as named.
Rows not met or not yet measured are listed in `signoff/pending`, which CI prints,
and `doc/margins.rst` gives every row's margin at both wire loads.

| Figure | Limit | tt | ss | ff | 0.30 fF, worst | Run |
|---|---|---|---|---|---|---|
| lowest frequency reached, vctrl 0.25 to 0.45 V (GHz) | at most 3.2 | 1.84 | 1.29 | 2.83 | 2.83 (ff) | `osc` bench |
| highest frequency reached (GHz) | at least 4.8 | 8.10 | 6.98 | 9.39 | 6.61 (ss) | `osc` bench |
| least overlap of adjacent bands (%) | at least 10 | 61.44 | 48.57 | 72.08 | 46.51 (ss) | `osc` bench |
| band 16 at vctrl 0.35 V (GHz) | | 3.15 | 2.31 | 4.51 | | `osc` bench |
| local Kvco at band 16, 0.35 V (GHz/V) | | 2.95 | 1.99 | 4.15 | | `osc` bench |
| pump up/down mismatch over 0.25 to 0.45 V (%) | at most 1 | 0.085 | 0.384 | 0.069 | 0.384 (ss) | `pump` bench |
| pump mismatch, worst of 30 seeds (%) | at most 3 | 2.03 | 2.22 | 2.55 | 2.55 (ff) | `pump_mc` bench, seeds 26, 20 and 26 |
| pump current at 0.35 V, up (uA) | | 99.92 | 113.3 | 103.6 | | `pump` bench |
| net pump charge per reset overlap, worst (fC) | 0.05 (budget) | 0.037 | 0.039 | 0.014 | 0.075 (ss) | `pump` bench |
| vctrl minus vmid in preset with up held high (mV) | within 1 | -0.00023 | -0.0075 | -4.3e-05 | -0.0075 (ss) | `pump` bench |
| lock detector wrong decisions at 0, plus and minus T/4 and T/2 | 0 | 0 | 0 | 0 | 0 | `lockdet` bench |
| injection strength beta at band 16 | 0.3 to 0.45 (budget) | 0.601 | 0.514 | 0.593 | 0.599 (tt) | `pfd` bench |
| reference path mismatch dtau at band 16 (ps) | 1.5 (budget) | 0.21 | -0.62 | -0.11 | -3.21 (ss) | `pfd` bench |
| PFD charge gain through zero, over Icp (%) | within 10 | 2.14 | 5.33 | 6.15 | 5.91 (ff) | `pfd` bench |
| static phase error at the PFD (ps) | at most 5 (stretch) | 0.098 | 0.540 | 0.045 | 0.626 (ss) | `pfd` bench |
| static offset at the PFD, worst band (ps) | 3.5 (budget) | 3.13 | 3.68 | 1.59 | 4.86 (ss) | `pfd` bench |
| static offset at the PFD, band 16, worst of 20 seeds (ps) | at most 3.5 | 2.52 | 3.51 | 1.56 | 5.87 (ss) | `pfd_mc` bench, seed 9 |
| phase spacing, worst of 20 seeds (ps) | at most 2 at ss | 1.71 | 2.11 | 1.42 | 2.11 (ss) | `phases` bench, seed 16 |
| duty cycle error, worst of 20 seeds (%) | at most 2 | 6.27 | 5.65 | 6.90 | 6.87 (ff) | `phases` bench, seed 16 |
| random jitter, 10 kHz to 125 MHz (ps) | at most 3.5 (2.5 stretch) | 1.69 | 2.72 | 1.22 | 2.88 (ss) | `noise` bench, an estimate |
| transistor loop locked (1 = locked) | 1 | 1 | 1 | 1 | ss not measured | `loop` bench, transistor run and model settling run |
| deterministic jitter, peak to peak (ps) | at most 5 | 2.42 | 2.20 | 2.50 | 2.64 (tt) | `loop` bench, transistor run |
| supply power at 4 GHz, lanes loaded (mW) | at most 12 at tt | 1.94 | 1.53 | 2.70 | 1.93 (tt) | `loop` bench, transistor run |
| model against transistors, 20 ps step (%) | at most 20 | 12.65 | 5.75 | 12.27 | 14.08 (tt) | `loop` bench, model and transistor run |
| band picked | | 11 | 6 | 21 | | `loop` bench, transistor band search |
| equilibrium vctrl (mV) | | 368.3 | 325.8 | 371.4 | | `loop` bench, transistor probes |
| beta in the loop | | 0.596 | 0.384 | 0.552 | | `loop` bench, transistor probes |
| lock range a reference cycle (ps) | | 9.42 | 4.70 | 9.66 | | `loop` bench, transistor probes |
| offset at the PFD at zero net charge (ps) | | 0.404 | -0.684 | 0.454 | | `loop` bench, transistor probes |
| cold start with band search at 250 MHz (us) | at most 3 | 2.07 | 2.14 | 2.10 | 2.04 (ss) | `model` bench, model fitted at the corner |
| injection-off crossover (MHz) | 5 (target) | 4.10 | 5.53 | 3.61 | | `model` bench, from the fit |
| injection-off phase margin (degrees) | 55 at tt, 45 (targets) | 62.06 | 60.27 | 55.47 | | `model` bench, from the fit |
| ring drift a cycle when injection comes on (ps) | | 1.31 | 0.715 | 1.59 | | `model` bench, model cold start |
| logic cases failed, tt only | 0 | 0 | | | 0 (tt) | `logic` bench, Icarus and the model fitted at tt |
| output bits unknown after reset, tt only | 0 | 0 | | | 0 (tt) | `logic` bench, Icarus |

The loop bench uses the specification's two-run form. Its settling run is the
phase-domain model of `model/`, fitted at the corner from the bench's own
transistor runs (ring frequency, pump currents, beta, lock range and the two
offsets), and started from the preset with a 20 ps phase error. Its transistor run
is the whole macro: a band search on the ring alone, a free-running run of the
macro, two or three equilibrium probes with vctrl held, then seventeen closed
reference cycles at 200 steps a VCO cycle. Cycles 2 to 5 at the equilibrium give
the jitter, the net pump charge and the power, and the reference then steps by
20 ps, with eleven cycles after the step. Locked means 16 VCO cycles in every
reference cycle, an error that falls with the right sign and settles within 1 ps,
and a settled model run.

The loop locks at every corner. Its transistor part took 27.2 (tt), 29.7 (ss) and
27.7 (ff) minutes in the CI run, over the 25 minutes allowed (`signoff/pending`). The tracking loop's Kvco is three times the planned
value and cannot be lowered without losing band reach over temperature, so the
filter was sized for the measured gains instead.

The mismatch benches give every transistor a threshold offset drawn from
12 mV/sqrt(fins) with fixed seeds (`benches/mismatch.py`), and name their worst
seed. The phases bench misses phase spacing at ss by 0.11 ps and the duty cycle at
every corner. The duty-cycle error is mostly systematic, because each ring node
crosses mid-rail off its differential crossing, so the lane buffers need both
phases of a stage. The noise bench is an estimate from impulse sensitivity and
`.noise`, since ngspice has no periodic noise analysis, and 93% of its variance is
nbias noise reaching the ring through its footers.

The doubled-wire run of 2026-12-22 (`doc/wires_run.txt`) ended with the loop bench
failing at ss, and with phase_spacing, duty_cycle, static_offset_mc and the jitter
stretch row missed as at 0.15 fF; every other row held. The loop does not run at ss
there because the divider window opens after ph0 has risen and the edge gate passes
two edges a cycle (`doc/failures/loop-wires-ss.md`). At tt and ff it locks. The reference path
mismatch at band 16 grows to -3.2 ps at ss, and the pump's net charge per overlap
to 0.075 fC.

The shortest benches (osc, pump, pfd and lockdet) were also run outside the CI
corners by `make crossings` (`doc/crossings/`): ss at -40 C, ff at 125 C and
0.665 V, and the passives against the transistors. Every row holds there except
the pump's mismatch at ss with R and C at 0.8 (1.79%), where the bias current
follows the resistor and the up source runs out of headroom at 0.45 V.

The 0.15 fF figures come from `signoff sim` runs of 2026-12-22 on the commit that
widened the bias and the pump amplifier: every bench but phases, pfd_mc and noise in
one run, and those three in runs of their own (`doc/base_run.txt` keeps their
output). The 0.30 fF figures come from the
same benches with `-D wire_ff=0.30` (`make wires` runs them in one go and keeps the
output in `doc/wires_run.txt`).

CI (`bash .ci/run` in a fresh clone with an empty HOME) took 40.8 minutes of wall
time and 204.5 CPU-minutes (user and system time) on this 8-core machine
(2026-12-22), a little over the 200 CPU-minutes that a 2-core machine could fit in
120 minutes (`signoff/pending`). It ended SIGNOFF OPEN, with every failing item on
the list in `signoff/pending`.

The plots `doc/tuning_curves.png` (osc bench at tt, schematic),
`doc/lock_transient.png` (loop bench at tt, schematic and model) and
`doc/phase_noise.png` (noise bench at tt, schematic, an estimate) come from `make`.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages the benches import, builds the model's Verilog-A blocks, runs the osc, loop and noise benches at tt through `signoff sim`, and writes `doc/tuning_curves.png`, `doc/lock_transient.png` and `doc/phase_noise.png` |
| `make test` | what CI runs: the pytest tests, then `signoff run signoff/gigainject.toml` whole, then prints `signoff/pending` |
| `make osc CORNER=ss` | one bench at one corner while designing (also `pump`, `pump_mc`, `pfd`, `pfd_mc`, `phases`, `noise`, `lockdet`, `window`, `loop`, `model`) |
| `make logic` | the controller's Icarus reset test and logic cases, then its closed-loop cases on the model fitted at tt (about 5 minutes) |
| `make rtl` | lints the controller in Verilator and elaborates it in Yosys |
| `make loop-cells CORNER=ss` | the loop bench outside signoff, on the cells as they are in `cells/` |
| `make injection-off-step` | the tracking loop's 20 ps phase step with injection off, on transistors (36 minutes at tt); writes `doc/injection_off_step_tt.csv` |
| `make logic-outside` | the controller's closed-loop cases kept out of CI, injection on at the second lock point and a temperature and supply ramp, on the model fitted at tt (about 17 minutes); writes `doc/logic_outside_tt.txt` |
| `make band-drift CORNER=tt` | each band's drift from -40 to 125 C against its tuning reach (about 4 minutes); writes `doc/band_drift_tt.csv` |
| `make crossings` | osc, pump, pfd and lockdet at ss cold, ff hot on 0.665 V and with the passives against the transistors (about 25 minutes); writes `doc/crossings/` |
| `make wires` | every bench with each local net at 0.30 fF, the layout stand-in (about 40 minutes); writes `doc/wires_run.txt` |
| `make margins` | `doc/margins.rst` from `make test`'s run and `make wires` |

The project needs the `signoff` command, which is installed on the design machines.
It runs the benches at the tt, ss and ff corners and holds every figure to the
specification's limits. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

It also needs ngspice 45 with OSDI, OpenVAF, the ASAP7 models under
`$PDK_ROOT/asap7`, GNU make and Python 3 with the packages in `requirements.txt`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `gigainject.sp` is the macro |
| `benches/` | command benches (`osc`, `pump`, `pump_mc`, `pfd`, `pfd_mc`, `phases`, `noise`, `lockdet`, `window`, `loop`, `model`, `logic`), shared measurements, the seeded mismatch draw, the margin report, the gm/ID and delay table generator |
| `model/` | the phase-domain loop model: Verilog-A oscillator and filter, pump and detector as fitted current sources, and the harness that runs the controller in it through d_cosim |
| `rtl/` | the controller in SystemVerilog, one module a file (`doc/controller.rst`) |
| `tb/` | the controller's Icarus testbenches and the stand-in oscillator of its logic-only cases |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, failure notes, device tables (generated by `benches/tables.py`) and plots |
| `tests/` | pytest tests of every measurement the benches make and of the model; `tests/faults/` holds the planted faults and `tests/cases/` the controller stubs of the model tests |
