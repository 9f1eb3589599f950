# Divider window late at ss with doubled wire

The PFD's feedback edge is one ph0 rising edge in sixteen, passed by an edge gate
whose enable `win` comes from `div_window`. The window is retimed on the falling
edge of tap0 and then delayed by a fixed chain (two 16 kohm resistors into idle
gates and four inverters), so that it changes while both ph0 and ph1 are low. At ss
with 0.15 fF of wire the chain moves `win` 91.5 ps (rising) and 95.4 ps (falling)
after tap0 falls, and ph0 is low for 114 ps of its 250 ps period, because the
ring's low time at ss is 45% of the period.

## What failed

In the layout stand-in run (`signoff sim signoff/gigainject.toml loop -D wire_ff=0.30`,
schematic cells with 0.30 fF on every local net) the ss corner stopped after the
first probe with "the first probe did not lock to the injection". That probe
measured -426.8 fC a cycle through the vctrl hold, and its offsets grew by 0.9 to
2.7 ps a cycle. tt and ff locked in the same run.

We reran the probe deck of that run with the window, the taps, the PFD outputs and
both outputs of ring stage 0 saved, and the 0.15 fF ss probe of CI the same way.

## Net charge

With 0.30 fF the chain's delay grows to 132.4 ps (rising) and 136.8 ps (falling),
which is longer than ph0's low time. So `win` opens 18 ps after ph0 has risen and
closes 23 ps after the next ph0 edge has risen. The edge gate then passes two edges
a reference cycle. The first is made by `win` itself, and the second is a 29 ps
runt of the next ph0 edge, 227 ps later. The PFD resets on the reference edge and
the first feedback edge, and the runt then sets `dn` again, which stays on until
the next reference edge. That is about 3.7 ns of the 4 ns cycle at 113 uA, so the
-427 fC is the down current for almost the whole cycle.

| ss, probe deck of the run (schematic) | 0.15 fF | 0.30 fF |
|---|---|---|
| tap0 falling to `win` rising (ps) | 91.5 | 132.4 |
| tap0 falling to `win` falling (ps) | 95.4 | 136.8 |
| tap0 low time (ps) | 114.0 | 114.3 |
| gated feedback edges a reference cycle | 1 | 2 |
| gated feedback after tap0 rising (ps) | 11.6 | 37.0 |
| hold current between reference edges (uA) | 0 | -113 |

## No lock

The ring does lock to the injection, but the probe started it too far away. The
bench places the first reference edge on the gated feedback edge of its alignment
run, and at 0.30 fF that edge is the window's own, 53.0 ps after ph0 rises instead
of 26.4 ps. The reference, and with it the injection pulse, therefore came about
25 ps late. The crossing of ring stage 0 met the first pulse 34.7 ps ahead of its
centre, against 10.1 ps at 0.15 fF, while the pulse was 16 to 23 ps wide. Outside
the pulse the pull is weak, so the crossing closed in by only 1.1 ps at the first
pulse and 2.8 ps at the sixth, and the offsets at the PFD followed it. The probe
ended with the crossing still 23.4 ps from the centre.

| cycle of the probe | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| stage 0 crossing minus pulse centre, 0.15 fF (ps) | -10.05 | -6.31 | -3.34 | -1.53 | -0.54 | -0.02 | 0.25 |
| the same, 0.30 fF (ps) | -34.68 | -33.62 | -32.28 | -30.63 | -28.65 | -26.26 | -23.43 |

The other suspects do not explain it. The first guess was right, since the
equilibrium found with the window mended (354.64 mV, below) is 0.50 mV above the
failing probe's 354.147 mV, and guess and equilibrium were 0.73 mV apart at
0.15 fF. The equilibrium moved up by 28 mV only because the doubled wire slows
the ring by 2.5% (band 6 at 332.5 mV gives 3.926 against 4.027 GHz), which is well
inside the pump's range. A retry with vhold moved in the direction of the drift
(R28) would not help, because the drift is the pull-in and not a frequency error.

## Fix

Proposed, and not yet made in `cells/`: retime the window on the falling edge of
tap1 and remove the delay chain, so that `win` follows ph1's own edge and scales
with the VCO period. `win` then changes one flop delay after ph1 falls, which can
never be early for the ph1 gate, and it is early enough for ph0 while that delay
stays under about 0.325 T.

- `div_window` gets a port `wclk` that drives its clock inverter. An idle copy of
  that inverter stays on `clk`, so that taps 0 and 1 keep equal loads.
- Rw1, Rw2, the four chain inverters and their gate loads go, and the output
  driver takes `wb`, which keeps the polarity.
- `div16` passes `wclk` through, `gigainject` connects tap1 to it, and the `div16`
  instances in `benches/pfd.py` (two) and `benches/phases.py` need the new port.

We checked the timing on a testbench of ideal ring phases (30 ps edges, the low
time measured on the macro, 44 to 45% of the period) driving the tap buffers, the
divider with its window, both edge gates and the lockdet. Each figure is the
smallest margin over two to three windows, in ps.

| corner, wire, frequency | now, `win` before ph0 rises | now, after ph1 falls | proposed, before ph0 rises | proposed, after ph1 falls |
|---|---|---|---|---|
| ss, 0.30 fF, 4.0 GHz | -23.0 | 101.1 | 35.8 | 42.5 |
| ss, 0.30 fF, 4.8 GHz | not run | not run | 22.3 | 42.5 |
| ss, 0.15 fF, 4.8 GHz | -0.5 | 65.4 | 34.5 | 32.2 |
| tt, 0.30 fF, 4.0 GHz | 18.9 | 58.0 | 48.9 | 29.0 |
| ff, 0.15 fF, 3.2 GHz | 87.3 | 8.6 | 80.4 | 17.1 |
| ff, 0.30 fF, 3.2 GHz | not run | not run | 76.5 | 20.6 |
| ff, 0.15 fF, 4.8 GHz | not run | not run | 47.8 | 17.0 |

Note that the present window already has no margin at ss and 4.8 GHz with
0.15 fF. That case uses the low time measured at 4 GHz, so it should be confirmed
on the ring at a low band.

With the proposed window in a copy of the cells as they were in the stand-in run
(before the bias and the pump amplifier were widened), we ran the loop bench's own
flow at ss with 0.30 fF outside signoff (schematic). The gated feedback edge of the
alignment run came 22 ps earlier, and the first probe (354.023 mV) gave offsets of
-5.35, -3.03, 0.08, 2.90, 5.08, 6.63 and 7.66 ps with +0.774 fC a cycle, so it
counts as locked. The probes found the equilibrium at 354.6435 mV. The closed run
then had 16 VCO cycles in every reference cycle and 0.089 fC a cycle of net
charge. At 0.15 fF the proposed window leaves the first probe as it was in CI
(-5.31 to 5.49 ps, +0.651 fC a cycle, beta 0.450).

## Still open

The closed run with the proposed window still misses the bench's settling test at
ss and 0.30 fF. Its response to the 20 ps step was -20.60, -19.50, -17.53, -14.86,
-11.71, -8.39, -5.26, -2.68, -0.79, 0.45 and 1.17 ps, so the last three cycles are
1.96 ps apart and the model differs by 29.7% of the step. The injection is weaker
there. The pulse peaks at 619 mV instead of 667 mV and is 21 ps wide instead of
24 ps, beta falls from 0.45 to 0.27 and the lock range from 5.5 to 2.9 ps a cycle.
The step therefore pulls in more slowly, and the overshoot from the pump charge is
still rising at the last cycle. This is the lock-range margin of R29 and is open.

The operating point of that closed deck failed at the equilibrium, at 1 uV below
and at 1 and 2 uV above it, and with a 100 Mohm shunt, and it failed with the
unchanged cells as well. The run above is therefore held 50 uV below the
equilibrium (about 0.2 ps a cycle of drift). This is open too.

## Bench

The loop bench now stops at the alignment run, or at a probe, when two gated
feedback edges come less than half a reference period apart, and names the
window. Before, the same fault showed up five minutes later as a probe that did
not lock.
