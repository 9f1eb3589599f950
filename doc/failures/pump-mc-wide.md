# Pump: the mismatch run's 30 seeds hid a tail over 3%

The pump_mc run of 30 seeds gave a worst up/down mismatch of 2.547% at ff, inside the 3% limit. The same draw over seeds 1 to 200 gave 4.027% at ff (seed 97), 3.704% (seed 41) and 3.038% (seed 161), and 3.136% at tt (seed 97). The 30 seeds give a mean of 1.054% and a sigma of 0.751% at ff, so the limit sat only 2.6 sigma above the mean, and about one pump in 60 was over it.

## Cause

We gave one device at a time a +1 sigma offset on the pump bench's DC deck (scratch runs outside the repository, same deck and offsets as pump_mc) and read the change in the signed mismatch at 0.25, 0.35 and 0.45 V. Nearly all of the spread came from the source stacks in `xcp.xcore` against their copies in `xcp.xref`, because the amplifier matches the reference branch's up and down currents and the core only copies them. At ff the top device of each stack moved the mismatch most (Mnd1 0.37%, Mpu2 0.33%, Mpu1 0.27 to 0.33%), and each device lower down a little less, down to 0.13% at the foot of the down stack. The root sum over every device was 0.99, 0.80 and 1.24% at tt, ss and ff. At ff the core and the reference branch gave 0.87% each, the amplifier 0.10%, and the bias and the switches under 0.03%.

A stack of equal devices on one gate behaves as one long device, so its current mismatch follows gm/ID times the threshold sigma of its whole gate area. The sources already run at gm/ID 24 (up) and 20 (down) at ff, near weak inversion, and the up stack has about 0.18 V of headroom at ss, so a lower gm/ID was not available. Area was the only way left.

## Fix

Both stacks went to 2.25 times their gate area at the same W/L, which keeps Icp (102.9 against 103.6 uA at ff): the up stack is nine-high at 600 fins and the down stack twelve-high at 300 fins. The switch set is the one cp_core had before. The sensitivity run then gives 0.67, 0.60 and 0.84% at tt, ss and ff. At ff the down stacks give 0.43% each and the up stacks 0.41%. At ss and 0.45 V the amplifier's offset is now the largest share (0.33%), because the up source's output conductance is highest there.

Two larger forms came first, each with the eight switch fin counts refitted, because the larger drains on `sp` and `sn` had moved the net charge per overlap to 0.057 fC at ss and 0.25 V, over the 0.05 fC budget. The refit took one run per switch (4 fins more each) and a minimax fit of the nine charges and the nine mismatch figures of tt, ss and ff.

- Up stack twelve-high at 800 fins and down stack sixteen-high at 400 fins (four times each): 0.63% at ff and a worst seed of 2.08%. Every row of the fresh-clone CI run on it held except the loop at tt, where the probe's operating point failed every search of the loop bench. The probe and closed decks of that run, cut to their operating points, failed with the twelve-high up stack whichever down stack they had, and converged in the usual search with the nine-high 600-fin one. With the sparse solver's pivot threshold at 1e-2, or with KLU, the tt probe deck converged but the closed deck did not, and neither did nodesets of the stack nodes, a 100 Mohm shunt, more gmin steps or a nudged hold.
- Up stack nine-high at 600 fins and the same sixteen-high down stack: 0.74% at ff and a worst seed of 2.62%. In its first fresh-clone CI run the ff probe failed every search and both nudges, and its deck cut to the operating point converged with KLU, so the loop bench now tries the pivot threshold and then KLU before it nudges the hold. In the next fresh-clone CI run (commit b6971c8) the loop locked at every corner, but at ss the net charge in the jitter window was -0.0456 fC a cycle against the 0.0333 fC gate, so the run gave no deterministic jitter. Its probe read the charge's slope against vctrl as -0.081 fC/ps, against -0.167 from Icp and beta, and set the equilibrium 374 uV from the released cycle's. We did not find which device moved the slope.

The kept form has the smaller down stack and no refit: the switch set of before holds the charge per overlap to 0.035, 0.043 and 0.033 fC. Its probe at ss read a slope of -0.114 fC/ps and left -0.0151 fC a cycle in the window. Its ss closed run failed the usual searches and found its point with the pivot threshold at 1e-2. Those runs had the up stack's devices listed from the top, and the landed file lists them from the foot. With that order alone changed, the fresh-clone CI run on 7b0ae8e found the ss probe's point only with the pivot threshold, after four failed searches, and the closed run's with KLU after the pivot threshold failed; the loop's figures moved little (net charge -0.0156 against -0.0151 fC a cycle, deterministic jitter 0.749 against 0.746 ps).

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| pump bench `mismatch_pct`, before | 0.085 | 0.384 | 0.069 |
| pump bench `mismatch_pct`, after | 0.061 | 0.384 | 0.048 |
| pump bench `qnet_worst_fc`, before | 0.037 | 0.039 | 0.014 |
| pump bench `qnet_worst_fc`, after | 0.035 | 0.043 | 0.033 |
| pump_mc, seeds 1 to 30, before | 2.032 | 2.218 | 2.547 |
| pump_mc, seeds 1 to 30, after | 1.554 | 1.753 | 1.980 |
| pump_mc, seeds 1 to 200, before | 3.136 | 2.408 | 4.027 |
| pump_mc, seeds 1 to 200, after | 2.025 | 1.801 | 2.571 |
| loop `dj_pp_ps`, after | 1.137 | 0.746 | 1.327 |
| loop `net_charge_fc`, after | -0.0048 | -0.0151 | -0.0090 |

The figures come from `signoff sim` of the pump, pump_mc and loop benches on each set of cells, in scratch copies of the repository. The amplifier and buffer gains did not move. pump_mc now runs all 200 seeds, and the project row `pump_mismatch_mc_wide` holds the whole run to 3%.

## Operating points of the seeded decks

Over 200 seeds about one deck in a hundred lost its operating point at ff. Gmin and source stepping failed, and the transient fallback stopped on `xbias.enb`. Which seeds failed changed with any small change to the deck (seeds 121 and 159 in a scratch copy, seed 53 in the bench), and on seed 53 a nodeset on any one node let the same deck converge, even one on `enb` at its own 0 V. No node was found at fault. pump_mc runs such a deck again with Newton first and then under a 1 Gohm shunt, and notes the run that converged. Seed 53 at ff on the old cells and seed 122 at ff on the present ones needed the first retry.
