# Phase spacing at ss misses 2 ps by one seed

The phases bench runs the ring with its real loads at 4.00 GHz and gives every transistor a threshold offset drawn from 12 mV/√fins, for seeds 1 to 20 with no trim. The `phase_spacing` row takes the largest distance of any lane output's rising edge from its k·T/8 slot after ph0's rising edge, worst of the 20 seeds, and allows 2 ps at ss. Seed 16 puts ph6 2.11 ps early at ss, so the row is missed. Without mismatch every phase sits within 0.04 ps of its slot, so the whole error is random.

| Corner | worst error (ps) | worst seed, phase | largest sigma against ph0 (ps) | largest sigma against the mean of all phases (ps) |
|---|---|---|---|---|
| tt | 1.72 | 16, ph6 | 0.71 | 0.45 |
| ss | 2.11 | 16, ph6 | 0.88 | 0.55 |
| ff | 1.42 | 16, ph6 | 0.58 | 0.38 |

These come from the schematic, in the bench runs `build/signoff/phases_helper_{tt,ss,ff}`. Because every error is measured from ph0's edge, ph0's own offset enters every other phase, so the sigma against ph0 is larger than the sigma of a phase on its own. The plan holds each phase to 0.45 ps, which the ss corner misses on either reference.

## Cause

A side run at ss (band 6, vctrl 324.8 mV, outside signoff on the same cells) repeated the 20 seeds three times, each time with the offsets on one group of devices only. The offsets are keyed by seed and device, so each group saw exactly the offsets of the full run.

| Devices with offsets | transistors | largest sigma against ph0 (ps) | largest duty sigma (%) |
|---|---|---|---|
| lane buffers | 32 | 0.67 | 0.33 |
| ring stages and holds | 92 | 0.45 | 0.21 |
| tap buffers, their loads, divider and switch driver | 184 | 0.004 | 0.002 |

So the lane buffers give about three quarters of the variance. A threshold offset in the buffer's 4:3-fin input inverter moves its switching point, and the slow ring edge (about 19 mV/ps at tt, less at ss) turns each millivolt into about 0.05 ps. The tap buffers sit in the same place but their delay does not reach the lanes.

## Fix

The lane buffer is now `lane_buf`, which compares rph_k with rph_k+4 (see the note on the lanes' 55% duty cycle) and is sized for mismatch. Its 24-fin input pair and 16-fin mirror hold its input offset near 5 mV, which the differential slope of the two nodes (the sum of both edges) turns into about 0.1 ps. Its inverters were doubled, because with 10 fins the output PMOS moved the lane's edge into 10 fF as much as the pair did. A one-sigma offset on each of its devices in turn, at ss in a side run with the first inverter at 10:6, gives 0.23 ps on the rising edge (root sum of squares). The old buffers gave 0.67 ps against ph0 in the side run above, which takes two buffers, so about 0.47 ps each.

The extra input load slows the ring by about 5%, so the bench picks band 10, 5 and 19 at tt, ss and ff at 0.15 fF (it picked 11, 6 and 21 before), and band 5 at 343.9 mV at ss with 0.30 fF. The runs below are from the schematic, in `build/signoff/lanes_phases_{tt,ss,ff}` and, at ss with 0.30 fF, `build/signoff/lanes_phases_ss_w030`.

| Corner | wire (fF) | worst error (ps) | worst seed, phase | largest sigma against ph0 (ps) | largest sigma against the mean of all phases (ps) |
|---|---|---|---|---|---|
| tt | 0.15 | 1.18 | 2, ph3 | 0.53 | 0.34 |
| ss | 0.15 | 1.28 | 16, ph6 | 0.58 | 0.39 |
| ff | 0.15 | 1.13 | 2, ph3 | 0.49 | 0.30 |
| ss | 0.30 | 1.32 | 14, ph1 | 0.58 | 0.40 |

The `phase_spacing` row (2 ps at ss) is met with 0.72 ps of margin at 0.15 fF. The sigma of one phase on its own, ring and buffer together, is 0.39 ps at ss against the plan's 0.45 ps. The sigma against ph0 is larger because ph0's own error enters every other phase, and the ring's stages now give most of it.
