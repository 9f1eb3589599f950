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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages the benches import, runs the loop bench at tt and the osc bench at tt through `signoff sim`, and writes `doc/lock_transient.png` and `doc/tuning_curves.png` |
| `make test` | what CI runs: the pytest tests, then `signoff run signoff/gigainject.toml` whole, then prints `signoff/pending` |
| `make osc CORNER=ss` | one bench at one corner while designing (also `loop`) |

The project needs the `signoff` command, which is installed on the design machines.
It runs the benches at the tt, ss and ff corners and holds every figure to the
specification's limits. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

It also needs ngspice 45 with OSDI, the ASAP7 models under `$PDK_ROOT/asap7`, GNU
make and Python 3 with the packages in `requirements.txt`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `gigainject.sp` is the macro |
| `benches/` | command benches (`osc`, `pump`, `pfd`, `lockdet`, `loop`), shared measurements, device tables |
| `model/` | behavioural blocks with the cells' ports, used to try the loop bench |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | design review, failure notes, device tables and plots |
| `tests/` | pytest tests of every measurement the benches make |
