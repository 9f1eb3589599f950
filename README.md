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
wire on every local net, no layout), and the loop bench's figures also from the
fitted model where the run says so. The run is named beside each figure. Rows not met or
not yet measured are listed in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest frequency reached, vctrl 0.25 to 0.45 V (GHz) | at most 3.2 | 1.90 | 1.23 | 3.02 | `osc` bench, `signoff run` |
| highest frequency reached (GHz) | at least 4.8 | 8.28 | 6.77 | 9.85 | `osc` bench, `signoff run` |
| least overlap of adjacent bands (%) | at least 10 | 60.0 | 50.4 | 69.7 | `osc` bench, `signoff run` |
| band 16 at vctrl 0.35 V (GHz) | | 3.24 | 2.22 | 4.78 | `osc` bench |
| local Kvco at band 16, 0.35 V (GHz/V) | | 2.91 | 2.02 | 4.09 | `osc` bench |
| pump up/down mismatch over 0.25 to 0.45 V (%) | at most 1 | 0.095 | 0.40 | 0.059 | `pump` bench, `signoff run` |
| pump current at 0.35 V, up and down (uA) | | 99.8 | 112.9 | 103.5 | `pump` bench |
| net pump charge per reset overlap, worst (fC) | 0.05 (budget) | 0.076 | 0.088 | 0.095 | `pump` bench |
| vctrl minus vmid in preset with up held high (mV) | within 1 | -0.0005 | -0.011 | -0.00005 | `pump` bench |
| lock detector wrong decisions at 0, plus and minus T/4 and T/2 | 0 | 0 | 0 | 0 | `lockdet` bench |
| injection strength beta at band 16 | 0.3 to 0.45 (budget) | 0.60 | 0.51 | 0.59 | `pfd` bench, `signoff run` |
| reference path mismatch dtau at band 16 (ps) | 1.5 (budget) | -0.05 | -0.98 | -0.29 | `pfd` bench, `signoff run` |
| transistor loop locked (1 = locked) | 1 | 1 | 0 | 1 | `loop` bench, transistor run and model settling run, `signoff run` |
| deterministic jitter, peak to peak (ps) | at most 5 | 2.75 | 3.02 | 2.66 | `loop` bench, transistor run, `signoff run` |
| supply power at 4 GHz, lanes loaded (mW) | at most 12 at tt | 1.88 | 1.47 | 2.64 | `loop` bench, transistor run, `signoff run` |
| model against transistors, 20 ps step (%) | at most 20 | 6.96 | 8.01 | 12.83 | `loop` bench, model and transistor run, `signoff run` |
| band, equilibrium vctrl (mV) | | 11, 368.2 | 6, 326.2 | 21, 371.2 | `loop` bench, transistor probes |
| beta, lock range a reference cycle (ps) | | 0.52, 8.2 | 0.42, 5.1 | 0.48, 8.4 | `loop` bench, transistor probes |
| offset at the PFD at zero net charge (ps) | | 0.35 | -0.70 | 0.90 | `loop` bench, transistor probes |

The loop bench uses the specification's two-run form. Its settling run is the
phase-domain model of `model/`, fitted at the corner from the bench's own
transistor runs (ring frequency, pump currents, beta, lock range and the two
offsets), and started from the preset with a 20 ps phase error. Its transistor run
is the whole macro: a band search on the ring alone, a free-running run of the
macro, two or three equilibrium probes with vctrl held, then twelve closed
reference cycles at 200 steps a VCO cycle. The first four settled cycles at the
equilibrium give the jitter, the net pump charge and the power, and the reference
then steps by 20 ps. Locked means 16 VCO cycles in every reference cycle, an error
that falls with the right sign and settles within 1 ps, and a settled model run.

At ss the transistor run overshoots to +3.9 ps after the step and has not settled
in seven cycles, so lock is not met there. The tracking loop is underdamped because
Kvco is three times the planned value, and the injection's lock range is only
5.1 ps a cycle at ss (`signoff/pending`). The transistor part took 23.6 to 25.0 (tt), 28.9
to 30.1 (ss) and 23.5 to 26.9 minutes (ff) in three CI runs with the three corners
running together.

CI (`bash .ci/run` in a fresh clone with an empty HOME) took 29.7 to 30.8 minutes
of wall time and 98 to 106 CPU-minutes in three runs on this 8-core machine
(2026-12-22), almost all of it the loop bench. The last run ended SIGNOFF OPEN.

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
