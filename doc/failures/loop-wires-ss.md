# Divider window late at ss with doubled wire

The PFD's feedback edge is one ph0 rising edge in sixteen, passed by an edge gate
whose enable `win` comes from `div_window`. The window was retimed on the falling
edge of tap0 and then delayed by a fixed chain (two 16 kohm resistors into idle
gates and four inverters), so that it changed while both ph0 and ph1 were low. At ss
with 0.15 fF of wire the chain moved `win` 91.5 ps (rising) and 95.4 ps (falling)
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

The window is now retimed on the falling edge of tap1, and the delay chain is gone,
so `win` follows ph1's own edge and scales with the VCO period. `win` changes one
flop delay after ph1 falls, which can never be early for the ph1 gate, and it is
early enough for ph0 while that delay stays under about 0.32 T. On ideal ring
phases the old chain had -23.0 ps of margin before ph0 rose at ss, 0.30 fF and
4.0 GHz, and -0.5 ps at ss, 0.15 fF and 4.8 GHz.

- `div_window` has a port `wclk` that drives its clock inverter. An idle copy of
  that inverter stays on `clk`, so that taps 0 and 1 keep equal loads (a flop
  clock, a minimum inverter and an edge gate each).
- Rw1, Rw2, the four chain inverters and their gate loads are gone, and the output
  driver takes `wb`, which keeps the polarity.
- `div16` passes `wclk` through, `gigainject` connects tap1 to it, and the `div16`
  instances of the pfd and phases benches carry the new port. The PFD section of
  the pfd bench has no tap1 and ties `wclk` low.

The window bench measures the margins on the ring with its own lane and tap
buffers, the divider, both edge gates, the tap-1 dummy flop and the tap loads, with
the PFD and the lockdet on the gated outputs. At each corner it picks the band
nearest the target at vmid, as the band search does, and sets vctrl to the target
by secant. The lead is the least time from a window edge to the next ph0 rise, and
the lag the least time from a ph1 fall to the window edge after it, over both
edges of two windows (tap outputs and `win` at mid-rail, schematic).

| run | 3.2 GHz band, vctrl (mV) | lead (ps) | lag (ps) | 4.8 GHz band, vctrl (mV) | lead (ps) | lag (ps) |
|---|---|---|---|---|---|---|
| tt, 0.15 fF | 16, 365.5 | 77.7 | 23.1 | 7, 341.8 | 43.4 | 23.1 |
| ss, 0.15 fF | 9, 301.6 | 69.1 | 32.3 | 4, 368.0 | 34.8 | 32.3 |
| ff, 0.15 fF | 30, 367.1 | 81.8 | 17.2 | 15, 372.7 | 48.8 | 17.2 |
| tt, 0.30 fF | 15, 320.5 | 69.9 | 29.2 | 7, 357.3 | 36.4 | 29.2 |
| ss, 0.30 fF | 9, 324.4 | 56.9 | 42.6 | 3, 304.3 | 21.8 | 42.6 |
| ff, 0.30 fF | 30, 370.8 | 77.9 | 20.7 | 15, 378.6 | 44.9 | 20.7 |

The smaller margin is the lag at ff (17.2 ps) and the lead at ss and 4.8 GHz with
doubled wire (21.8 ps). The project's row holds the smaller of the two to at least
10 ps at every corner. In every run the gated ph0 edge is the one that takes the
count from 0001 to 0010, as before, and `div_out`, `win` and the gated edges each
come once in sixteen ph0 rises.

With the new window the loop bench at ss with 0.30 fF (schematic) passes the
alignment run and both probes. The first probe (353.763 mV) gave offsets of -5.93,
-4.25, -1.68, 0.81, 2.90, 4.51 and 5.71 ps with +0.489 fC a cycle, the probes found
the equilibrium at 354.1492 mV, and the closed run had 16 VCO cycles in every
reference cycle, 0.053 fC a cycle of net charge and 2.06 ps of deterministic
jitter.

At 0.15 fF the loop bench still locks at every corner with the new window
(schematic, one run a corner):

| loop bench, 0.15 fF | tt | ss | ff |
|---|---|---|---|
| band, equilibrium vctrl (mV) | 11, 368.30 | 6, 325.70 | 21, 371.37 |
| beta, lock range (ps a cycle) | 0.536, 8.47 | 0.384, 4.68 | 0.584, 10.22 |
| deterministic jitter (ps pp) | 2.38 | 1.92 | 2.50 |
| net charge (fC a cycle) | 0.007 | 0.053 | -0.021 |
| power (mW) | 1.94 | 1.53 | 2.70 |
| model against transistors (% of the step) | 7.9 | 4.1 | 12.3 |

## Still open

The closed run still misses the bench's settling test at ss and 0.30 fF, so the
lock and model_agreement rows fail there. Its response to the 20 ps step was
-19.94, -18.69, -16.56, -13.77, -10.54, -7.20, -4.11, -1.65, 0.10, 1.23 and
1.86 ps, so the last three cycles are 1.76 ps apart against 1 ps, and the model
differs by 29.3% of the step. The injection is too weak there. The probes give a
pulse 21.1 to 21.8 ps wide, beta 0.21 and a lock range of 2.25 ps a cycle. The
first try on a copy of the older cells gave 0.27 and 2.9 ps a cycle, and the run
at 0.15 fF above gives 0.384 and 4.68 ps a cycle. A 20 ps step starts at the edge
of the pulse, where the pull is weak, so the response is slow for the first cycles and the
overshoot from the pump charge is still rising at the last cycle. This is the pulse
driver of R33 and is open until the driver is stronger.

The operating point of the closed deck still fails at the equilibrium, and the run
above comes from the retry with larger iteration limits.

## Bench

The loop bench now stops at the alignment run, or at a probe, when two gated
feedback edges come less than half a reference period apart, and names the
window. Before, the same fault showed up five minutes later as a probe that did
not lock.
