# Pump: the mismatch run's 30 seeds hid a tail over 3%

The pump_mc run of 30 seeds gave a worst up/down mismatch of 2.547% at ff, inside the 3% limit. The same draw over seeds 1 to 200 gave 4.027% at ff (seed 97), 3.704% (seed 41) and 3.038% (seed 161), and 3.136% at tt (seed 97). The 30 seeds give a mean of 1.054% and a sigma of 0.751% at ff, so the limit sat only 2.6 sigma above the mean, and about one pump in 60 was over it.

## Cause

We gave one device at a time a +1 sigma offset on the pump bench's DC deck at ff (scratch runs outside the repository, same deck and offsets as pump_mc) and read the change in the signed mismatch at 0.25, 0.35 and 0.45 V. Nearly all of the spread came from the source stacks in `xcp.xcore` against their copies in `xcp.xref`, because the amplifier matches the reference branch's up and down currents and the core only copies them. The top device of each stack moved the mismatch most (Mnd1 0.37%, Mpu2 0.33%, Mpu1 0.27 to 0.33%), and each device lower down a little less, down to 0.13% at the foot of the down stack. The root sum over every device was 1.24% at ff. The core and the reference branch gave 0.87% each, the amplifier 0.10%, and the bias and the switches under 0.03%.

A stack of equal devices on one gate behaves as one long device, so its current mismatch follows gm/ID times the threshold sigma of its whole gate area. The sources already run at gm/ID 24 (up) and 20 (down) at ff, near weak inversion, and the up stack has about 0.18 V of headroom at ss, so a lower gm/ID was not available. Area was the only way left.

## Fix

Both stacks went to four times their gate area at the same W/L, which keeps Icp (102.5 against 103.6 uA at ff). The up stack is now twelve-high at 800 fins and the down stack sixteen-high at 400 fins. The sensitivity run then gave a sigma of 0.50, 0.48 and 0.63% at tt, ss and ff, against 0.99, 0.80 and 1.24% before. At ss and 0.45 V the amplifier's offset is now the largest share (0.29%), because the up source's output conductance is highest there. A step test of the source-gate loop (out stepped by 2 mV) showed 5.1 to 6.2% overshoot of the reference node at tt, ss and ff, against 3.8 to 5.0% before.

The larger drains on `sp` and `sn` moved the net charge per overlap to 0.084 fC at ss and 0.25 V, over the 0.05 fC budget. Growing the up stack alone moved the charge positive at every corner, and growing the down stack alone moved it negative at 0.35 V at ss. We refitted the eight switch fin counts in two steps, each from one run per switch (4 fins, then 3) and a minimax fit of the nine charges and the nine mismatch figures of tt, ss and ff. Without the mismatch in the fit, the ss mismatch at 0.45 V rose to 0.85%, because the core's SLVT switches to `out` drop less than the reference branch's LVT switches.

| Figure (pump bench, schematic) | tt | ss | ff |
|---|---|---|---|
| mismatch_pct, before | 0.085 | 0.384 | 0.069 |
| mismatch_pct, after | 0.053 | 0.358 | 0.042 |
| qnet_worst_fc, before | 0.037 | 0.039 | 0.014 |
| qnet_worst_fc, after | 0.025 | 0.025 | 0.025 |
| pump_mc, seeds 1 to 30, before | 2.032 | 2.218 | 2.547 |
| pump_mc, seeds 1 to 30, after | 1.315 | 1.580 | 1.681 |
| pump_mc, seeds 1 to 200, before | 3.136 | 2.408 | 4.027 |
| pump_mc, seeds 1 to 200, after | 1.654 | 1.580 | 2.077 |

The amplifier and buffer gains did not move. pump_mc now runs all 200 seeds, and the project row `pump_mismatch_mc_wide` holds the whole run to 3%.

## Operating points of the seeded decks

Over 200 seeds about one deck in a hundred lost its operating point at ff. Gmin and source stepping failed, and the transient fallback stopped on `xbias.enb`. Which seeds failed changed with any small change to the deck (seeds 121 and 159 in a scratch copy, seed 53 in the bench), and on seed 53 a nodeset on any one node let the same deck converge, even one on `enb` at its own 0 V. No node was found at fault. pump_mc runs such a deck again with Newton first and then under a 1 Gohm shunt, and notes the run that converged. Seed 53 at ff on the old cells and seed 178 at ff on the new ones needed the first retry.
