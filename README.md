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
                         └─► div16 ─► win, div_out, state                 lockdet ─► phase_ok
ring ph0..ph7 ─► lane buffers (10 fF each)                                vmon ─► vc_low, vc_high
```

## Results

Every figure below comes from the schematic (transistor cells with 0.15 fF of
wire on every local net, no layout) in the CI run of 2026-12-22, unless the run
column says otherwise. The loop bench's figures come from its transistor run or
from the fitted model, as named. Rows not met or not yet measured are listed in
`signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency reached, vctrl 0.25 to 0.45 V (GHz) | at most 3.2 | 1.84 | 1.29 | 2.83 | `osc` bench |
| highest frequency reached (GHz) | at least 4.8 | 8.10 | 6.98 | 9.39 | `osc` bench |
| least overlap of adjacent bands (%) | at least 10 | 61.42 | 48.57 | 72.07 | `osc` bench |
| band 16 at vctrl 0.35 V (GHz) | | 3.15 | 2.30 | 4.51 | `osc` bench |
| local Kvco at band 16, 0.35 V (GHz/V) | | 2.94 | 1.99 | 4.15 | `osc` bench |
| pump up/down mismatch over 0.25 to 0.45 V (%) | at most 1 | 0.093 | 0.527 | 0.0754 | `pump` bench |
| pump current at 0.35 V, up (uA) | | 99.93 | 113.1 | 103.6 | `pump` bench |
| net pump charge per reset overlap, worst (fC) | 0.05 (budget) | 0.0314 | 0.0263 | 0.019 | `pump` bench |
| vctrl minus vmid in preset with up held high (mV) | within 1 | -0.00023 | -0.0075 | -4.4e-05 | `pump` bench |
| lock detector wrong decisions at 0, plus and minus T/4 and T/2 | 0 | 0 | 0 | 0 | `lockdet` bench |
| injection strength beta at band 16 | 0.3 to 0.45 (budget) | 0.599 | 0.511 | 0.59 | `pfd` bench |
| reference path mismatch dtau at band 16 (ps) | 1.5 (budget) | 0.209 | -0.612 | -0.11 | `pfd` bench |
| PFD charge gain through zero, over Icp (%) | within 10 | 2.49 | 5.31 | 6.42 | `pfd` bench |
| static phase error at the PFD (ps) | at most 5 (stretch) | 0.141 | 0.662 | 0.0171 | `pfd` bench |
| transistor loop locked (1 = locked) | 1 | 1 | 1 | 1 | `loop` bench, transistor run and model settling run |
| deterministic jitter, peak to peak (ps) | at most 5 | 2.5 | 2.84 | 2.54 | `loop` bench, transistor run |
| supply power at 4 GHz, lanes loaded (mW) | at most 12 at tt | 1.88 | 1.48 | 2.64 | `loop` bench, transistor run |
| model against transistors, 20 ps step (%) | at most 20 | 7.74 | 9.89 | 12.46 | `loop` bench, model and transistor run |
| band picked | | 11 | 6 | 21 | `loop` bench, transistor band search |
| equilibrium vctrl (mV) | | 368.2 | 326.3 | 371.3 | `loop` bench, transistor probes |
| beta in the loop | | 0.534 | 0.45 | 0.502 | `loop` bench, transistor probes |
| lock range a reference cycle (ps) | | 8.44 | 5.5 | 8.78 | `loop` bench, transistor probes |
| offset at the PFD at zero net charge (ps) | | 0.361 | -0.776 | 0.447 | `loop` bench, transistor probes |
| cold start with band search at 250 MHz (us) | at most 3 | 2.08 | 2.15 | 1.99 | `model` bench, model fitted at the corner |
| injection-off crossover (MHz) | 5 (target) | 4.1 | 5.52 | 3.61 | `model` bench, from the fit |
| injection-off phase margin (degrees) | 55 at tt, 45 (targets) | 62.06 | 60.29 | 55.47 | `model` bench, from the fit |
| ring drift a cycle when injection comes on (ps) | | 1.28 | 0.713 | 0.182 | `model` bench, model cold start |
| logic cases failed, tt only | 0 | 0 | | | `logic` bench, Icarus and the model fitted at tt |
| output bits unknown after reset, tt only | 0 | 0 | | | `logic` bench, Icarus |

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

The loop locks at every corner. Its transistor part took 24.6 (tt), 25.2 (ss) and 26.1 (ff) minutes in
CI with the three corners running together, which is over the 25 minutes
allowed at ss and ff (`signoff/pending`). The tracking loop's Kvco is three times the planned
value and cannot be lowered without losing band reach over temperature, so the
filter was sized for the measured gains instead.

CI (`bash .ci/run` in a fresh clone with an empty HOME) took 33.3 and 32.0 minutes of
wall time and 136 CPU-minutes (user and system time of the second run) on this 8-core machine (2026-12-22), well under the 200 CPU-minutes that a 2-core machine could fit in 120 minutes,
most of it the loop bench. It ended SIGNOFF OPEN, with every failing item on the list in
`signoff/pending`.

The plots `doc/tuning_curves.png` (osc bench at tt, schematic) and
`doc/lock_transient.png` (loop bench at tt, schematic and model) come from `make`.

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages the benches import, builds the model's Verilog-A blocks, runs the osc and loop benches at tt through `signoff sim`, and writes `doc/tuning_curves.png` and `doc/lock_transient.png` |
| `make test` | what CI runs: the pytest tests, then `signoff run signoff/gigainject.toml` whole, then prints `signoff/pending` |
| `make osc CORNER=ss` | one bench at one corner while designing (also `pump`, `pfd`, `lockdet`, `loop`, `model`) |
| `make logic` | the controller's Icarus reset test and logic cases, then its closed-loop cases on the model fitted at tt (about 5 minutes) |
| `make rtl` | lints the controller in Verilator and elaborates it in Yosys |
| `make loop-cells CORNER=ss` | the loop bench outside signoff, on the cells as they are in `cells/` |
| `make injection-off-step` | the tracking loop's 20 ps phase step with injection off, on transistors (36 minutes at tt); writes `doc/injection_off_step_tt.csv` |
| `make logic-outside` | the controller's closed-loop cases kept out of CI, injection on at the second lock point and a temperature and supply ramp, on the model fitted at tt (about 17 minutes); writes `doc/logic_outside_tt.txt` |
| `make band-drift CORNER=tt` | each band's drift from -40 to 125 C against its tuning reach (about 4 minutes); writes `doc/band_drift_tt.csv` |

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
| `benches/` | command benches (`osc`, `pump`, `pfd`, `lockdet`, `loop`, `model`, `logic`), shared measurements, the gm/ID and delay table generator |
| `model/` | the phase-domain loop model: Verilog-A oscillator and filter, pump and detector as fitted current sources, and the harness that runs the controller in it through d_cosim |
| `rtl/` | the controller in SystemVerilog, one module a file (`doc/controller.rst`) |
| `tb/` | the controller's Icarus testbenches and the stand-in oscillator of its logic-only cases |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, failure notes, device tables (generated by `benches/tables.py`) and plots |
| `tests/` | pytest tests of every measurement the benches make and of the model; `tests/faults/` holds the planted faults and `tests/cases/` the controller stubs of the model tests |
