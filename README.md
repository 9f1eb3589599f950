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
wire on every local net, no layout), in the fresh-clone CI run of 2026-12-23 named
at the end of this section, unless the run column says otherwise. The 0.30 fF
column is the layout stand-in, where every local net carries twice the wire load.
It gives the worst figure over the corners the row is judged at, and the corner,
from `make wires` of 2026-12-22 on the cells before the lane buffer pairs, the
window on tap1, the nbias filter and the new injector. It was not run again on the
present cells, and rows added since read "not run". The loop bench's figures come
from its transistor run or from the fitted model, as named. Rows not met or not
yet measured are listed in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | 0.30 fF, worst, cells of 2026-12-22 | Run |
|---|---|---|---|---|---|---|
| lowest frequency reached, vctrl 0.25 to 0.45 V (GHz) | at most 3.2 | 1.78 | 1.25 | 2.73 | 2.83 (ff) | `osc` bench |
| highest frequency reached (GHz) | at least 4.8 | 7.31 | 6.29 | 8.52 | 6.61 (ss) | `osc` bench |
| least overlap of adjacent bands (%) | at least 10 | 64.14 | 51.59 | 74.10 | 46.51 (ss) | `osc` bench |
| band 16 at vctrl 0.35 V (GHz) |  | 3.00 | 2.21 | 4.27 |  | `osc` bench |
| local Kvco at band 16, 0.35 V (GHz/V) |  | 2.79 | 1.89 | 3.90 |  | `osc` bench |
| pump up/down mismatch over 0.25 to 0.45 V (%) | at most 1 | 0.085 | 0.384 | 0.069 | 0.384 (ss) | `pump` bench |
| pump mismatch, worst of 30 seeds (%) | at most 3 | 2.03 | 2.22 | 2.55 | 2.55 (ff) | `pump_mc` bench, seeds 26, 20 and 26 |
| pump current at 0.35 V, up (uA) |  | 99.9 | 113.3 | 103.6 |  | `pump` bench |
| net pump charge per reset overlap, worst (fC) | 0.05 (budget) | 0.037 | 0.039 | 0.014 | 0.075 (ss) | `pump` bench |
| net pump charge per overlap at the lock window's edges, 0.376 and 0.612 VDD (fC) |  | -0.006, -0.002 | 0.002, -0.026 | 0.008, 0.014 |  | `pump` bench |
| vctrl minus vmid in preset with up held high (mV) | within 1 | -0.000235 | -0.00754 | -4.35e-05 | -0.0075 (ss) | `pump` bench |
| lock detector wrong decisions at 0, plus and minus T/4 and T/2 | 0 | 0 | 0 | 0 | 0 | `lockdet` bench |
| divider window margin at 3.2 and 4.8 GHz (ps) | at least 10 | 22.94 | 32.01 | 17.01 | not run | `window` bench |
| injection strength beta at the bands for 3.2 to 4.8 GHz, lowest and highest | 0.3 to 0.45 (budget) | 0.55 to 0.59 | 0.36 to 0.42 | 0.59 to 0.61 | not run | `pfd` bench |
| reference path mismatch dtau, worst of the three bands (ps) | 1.5 (budget) | 1.39 | 0.93 | 0.77 | not run | `pfd` bench |
| PFD charge gain through zero, worst, over Icp (%) | within 10 | 6.68 | 6.02 | 6.28 | not run | `pfd` bench |
| static phase error at the PFD (ps) | at most 5 (stretch) | 0.091 | 0.546 | 0.052 | not run | `pfd` bench |
| static offset at the PFD, worst of the three bands (ps) | 3.5 (budget) | 1.25 | 1.15 | 0.98 | not run | `pfd` bench |
| static offset at the PFD, band 16, worst of 20 seeds (ps) | at most 3.5 | 3.85 | 5.81 | 2.33 | 5.87 (ss) | `pfd_mc` bench, seed 9 |
| phase spacing, worst of 20 seeds (ps) | at most 2 at ss | 1.20 | 1.26 | 1.12 | 2.11 (ss) | `phases` bench, seeds 2, 14 and 2 |
| duty cycle error, worst of 20 seeds (%) | at most 2 | 0.49 | 0.65 | 0.50 | 6.87 (ff) | `phases` bench, seeds 4, 13 and 4 |
| random jitter, 10 kHz to 125 MHz (ps) | at most 3.5 (2.5 stretch) | 0.70 | 1.15 | 0.55 | 2.88 (ss) | `noise` bench, an estimate |
| transistor loop locked (1 = locked) | 1 | 1 | 1 | 1 | ss not measured | `loop` bench, transistor run and model settling run |
| deterministic jitter, peak to peak (ps) | at most 5 | 4.23 | 2.38 | 4.51 | 2.64 (tt) | `loop` bench, transistor run |
| supply power at 4 GHz, lanes loaded (mW) | at most 12 at tt | 2.74 | 2.08 | 3.95 | 1.93 (tt) | `loop` bench, transistor run |
| model against transistors, 20 ps step (%) | at most 20 | 16.44 | 10.12 | 15.80 | 14.08 (tt) | `loop` bench, model and transistor run |
| band picked |  | 9 | 5 | 19 |  | `loop` bench, transistor band search |
| equilibrium vctrl (mV) |  | 336.6 | 332.5 | 364.6 |  | `loop` bench, transistor probes |
| beta in the loop |  | 0.572 | 0.420 | 0.634 |  | `loop` bench, transistor probes |
| lock range a reference cycle (ps) |  | 10.06 | 6.40 | 11.72 |  | `loop` bench, transistor probes |
| offset at the PFD at zero net charge (ps) |  | 0.212 | -0.578 | 0.527 |  | `loop` bench, transistor probes |
| cold start with band search at 250 MHz (us) | at most 3 | 2.28 | 2.18 | 2.18 | 2.04 (ss) | `model` bench, model fitted at the corner |
| filtered nbias settled before the band search, margin (ns) | at least 0 | 89.9 | 40.3 | 130.4 | not run | `model` bench, transistor start-up run |
| injection-off crossover (MHz) | 5 (target) | 4.18 | 5.43 | 3.62 |  | `model` bench, from the fit |
| injection-off phase margin (degrees) | 55 at tt, 45 (targets) | 62.15 | 60.46 | 55.51 |  | `model` bench, from the fit |
| ring drift a cycle when injection comes on (ps) |  | 1.291 | 0.559 | 0.687 |  | `model` bench, model cold start |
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

The loop locks at every corner. Its transistor part took 36.5 (tt), 41.0 (ss) and 36.1 minutes (ff) in the CI run,
over the 25 minutes planned (`signoff/pending`). Deterministic jitter rose to
4.23 (tt), 2.38 (ss) and 4.51 ps (ff) with the lane buffer pairs and the new injector
(2.42, 2.20 and 2.50 ps in the run of 2026-12-22), still inside the 5 ps limit. Its
cause has not been traced yet. The tracking loop's Kvco is three times the planned value and cannot be
lowered without losing band reach over temperature, so the filter was sized for the
measured gains instead.

Each lane reads a ring node against its complement (`lane_buf`, an NMOS pair with
a mirror load and two inverters), so its duty cycle no longer follows the single
node's 55%. The divider window is retimed on the falling edge of tap1, so it moves
with the VCO period instead of a fixed delay. The ring takes nbias through its own
low-pass (10 kOhm, 5 pF), which `preset` shorts during the bias wait of 64 reference
cycles, and the injector's branch stages have stacked footers and every tap buffer
8:6-fin inputs for matching.

The mismatch benches give every transistor a threshold offset drawn from
12 mV/sqrt(fins) with fixed seeds (`benches/mismatch.py`), and name their worst
seed. Phase spacing and duty cycle now hold at every corner. The reference path
does not: pfd_mc gives 3.85 (tt), 5.81 (ss) and 2.33 ps (ff) at band 16, because the lanes' load on the ring
and on `refc` moved `refc` against the injection pulse, while the replica line that
times the pulse carries none of it (`doc/failures/pfd-lane-buffer-load.md`). The
noise bench is an estimate from impulse sensitivity and `.noise`, since ngspice has
no periodic noise analysis. With the nbias filter the bias and the filter resistor
together give 52 to 65% of the variance, and the estimate is 0.70 (tt), 1.15 (ss) and 0.55 ps (ff).

The doubled-wire run of 2026-12-22 (`doc/wires_run.txt`, `doc/margins.rst`) was made
on the cells before this change set, and `make wires` was not run again on the
present cells. On their own branches the window bench at 0.30 fF gave at least
20.7 ps of margin at every corner, the phases bench at ss gave 1.32 ps and 0.70%,
and the noise bench at ss 1.11 ps. The loop bench at ss with 0.30 fF then passed
its probes on the new window but did not settle after its step with the earlier
pulse driver (beta 0.21, model error 29.3%), and it was not run with the new one.

The shortest benches (osc, pump, pfd and lockdet) were run outside the CI corners by
`make crossings` (`doc/crossings/`) on the cells of 2026-12-22: ss at -40 C, ff at
125 C and 0.665 V, and the passives against the transistors. Every row held there
except the pump's mismatch at ss with R and C at 0.8 (1.79%). They were not run
again on the present cells.

CI (`bash .ci/run` in a fresh clone with an empty HOME) took 57.6 minutes of wall
time and 330.3 CPU-minutes (user and system time) on this 8-core machine
(2026-12-23, commit 8674cf5), over the 30 minutes and 200 CPU-minutes planned (`signoff/pending`).
It ended SIGNOFF OPEN, with every failing item on the list in `signoff/pending`. An
earlier run of the same day shared the machine with `make wires` and timed out in
the loop and pfd benches (`doc/failures/ci-time-outs-shared-machine.md`), so the
loop bench's time-out is now 60 minutes and the pfd bench's 30.

The plots `doc/tuning_curves.png` (osc bench at tt, schematic),
`doc/lock_transient.png` (loop bench at tt, schematic and model) and
`doc/phase_noise.png` (noise bench at tt, schematic, an estimate) come from `make`.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages the benches import, builds the model's Verilog-A blocks, runs the osc, loop and noise benches at tt through `signoff sim`, runs the controller through the OpenROAD flow, and writes `doc/tuning_curves.png`, `doc/lock_transient.png`, `doc/phase_noise.png` and `doc/controller_layout.png` |
| `make test` | what CI runs: the pytest tests, then `signoff run signoff/gigainject.toml` whole, then prints `signoff/pending` |
| `make osc CORNER=ss` | one bench at one corner while designing (also `pump`, `pump_mc`, `pfd`, `pfd_mc`, `phases`, `noise`, `lockdet`, `window`, `loop`, `model`) |
| `make logic` | the controller's Icarus reset test and logic cases, then its closed-loop cases on the model fitted at tt (about 5 minutes) |
| `make rtl` | lints the controller in Verilator and elaborates it in Yosys |
| `make flow` | the controller through the kit's stock OpenROAD flow in `build/flow` (about 10 minutes), printing its slacks, router violations, cells, area and power |
| `make layout-plot` | `doc/controller_layout.png` from the flow's final GDS |
| `make loop-cells CORNER=ss` | the loop bench outside signoff, on the cells as they are in `cells/` |
| `make injection-off-step` | the tracking loop's 20 ps phase step with injection off, on transistors (36 minutes at tt); writes `doc/injection_off_step_tt.csv` |
| `make logic-outside` | the controller's closed-loop cases kept out of CI, injection on at the second lock point and a temperature and supply ramp, on the model fitted at tt (about 17 minutes); writes `doc/logic_outside_tt.txt` |
| `make band-drift CORNER=tt` | each band's drift from -40 to 125 C against its tuning reach (about 4 minutes); writes `doc/band_drift_tt.csv` |
| `make -j4 crossings` | osc, pump, pfd and lockdet at ss cold, ff hot on 0.665 V and with the passives against the transistors, the four crossings side by side; writes `doc/crossings/` |
| `make wires` | every bench with each local net at 0.30 fF, the layout stand-in (about 40 minutes); writes `doc/wires_run.txt` |
| `make margins` | `doc/margins.rst` and the datasheet's results table from `make test`'s run and `make wires` |
| `make porting` | the pump bench at tt, ss and ff on each earlier form of the pump in `doc/porting/` and on the present cells (about 15 minutes); writes `doc/porting_run.txt` and `doc/porting_table.rst` |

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
| `flow/` | the controller's settings and constraints for the stock OpenROAD flow, and the script that runs it |
| `tb/` | the controller's Icarus testbenches and the stand-in oscillator of its logic-only cases |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | the datasheet, the porting note, the design review, failure notes, attempts on rows still open, device tables (generated by `benches/tables.py`) and plots |
| `tests/` | pytest tests of every measurement the benches make and of the model; `tests/faults/` holds the planted faults and `tests/cases/` the controller stubs of the model tests and excerpts of the flow's reports |
