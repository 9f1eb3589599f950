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

Open, because the cells were not changed here. Four times the fins in the lane buffer's input inverter would at best halve the buffers' share of the sigma, which brings the largest sigma at ss to about 0.5 ps against ph0 and the worst of 20 seeds to about 1.3 ps. The larger input loads the ring node, so the tap buffer must grow with it to keep the loads equal, and the bands must be checked again. A lane buffer that compares rph_k with rph_(k+4), which would also cure the duty cycle (doc/failures/phases-duty-cycle.md), could be sized for mismatch at the same time.
