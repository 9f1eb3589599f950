# Lane jitter at the injected edge

The plan's stretch for deterministic jitter is 2.5 ps peak to peak, and the project
holds each lane to it in the row `lane_jitter`. Before this work ph0's rising edge at
the injected crossing came 3.35 ps early against the line through the other fifteen
edges of its cycle, and ph4's falling edge 3.47 ps, because lanes 0 and 4 read the
pair that the injection switch shorts (`doc/failures/lanes-injected-pair.md`).

## Held-loop decks

The first looks used a copy of the loop bench's closed deck at tt (CI run on commit
b580513) with vctrl held at the equilibrium, run to 17 ns, and the cells edited in a
scratch copy. Offsets are those of the edge at the injected crossing in the cycle
from 12.57 ns, against its cycle's line. A different lane load moves the ring's
free-running frequency, so the hold was moved to bring the ring back near 4 GHz,
and the drift between pulses is given for each run.

| Form | Drift a cycle | ph0 rise | ph4 fall | ph1 rise | Pair the lanes read |
|---|---|---|---|---|---|
| landed lanes on rph0 and rph4 | 0.82 ps | -3.35 ps | -3.47 ps | +0.02 ps | -3.77 ps |
| 20 kohm in series with each lane input (about 17 ps with the gate) | 2.51 ps | -1.85 ps | -1.78 ps | +0.10 ps | -3.96 ps |
| 40 kohm in series with each lane input (about 34 ps) | 1.12 ps | -2.32 ps | -2.01 ps | -0.12 ps | -4.65 ps |
| 6-fin injection switch in place of 12 | 7.06 ps, barely held | -3.08 ps | -3.07 ps | +0.16 ps | -3.11 ps |
| half-size ring-stage copy as each lane's front end, own footer | 8 ps, hold not at equilibrium | +6.7 ps | +6.6 ps | +0.22 ps | the front end's pair, +6.65 ps |

A first-order or higher low-pass filter of the recorded pair, worked out from the same
waveforms for 5 to 30 ps and one to three poles, left at least -1.5 ps: the short adds
a net area to the pair's differential, so no linear filter of it removes the offset.
A smaller switch weakens the pull but hardly moves the crossing. The front end copies
the ring stage of its phase and crosses after the pulse, so its edge at the injected
crossing carries only the drift, as every other lane does.

## Front-end sizing

| Front end | phase_spacing at ss (phases bench) | phase σ |
|---|---|---|
| none (CI run on commit b580513) | 1.270 ps | 0.578 ps |
| half-size copy | 1.966 ps | 0.780 ps |
| half-size copy, footer at 40 nm | 1.969 ps | 0.783 ps |
| half-size copy, keepers at 6 fins | 1.713 ps | 0.695 ps |
| whole-size copy | the phases bench's band search failed: band 12 too slow at ss | |

The whole-size copy doubles the front end's load on each ring node, and the ring at
ss no longer gave the band search three edges at band 12, so it was not pursued.

## Loop bench

`signoff sim` loop, schematic, 2026-12-24:

| Cells | Corner | det_jitter | lane_jitter | ph0 rise at the injected crossing | Worst lane |
|---|---|---|---|---|---|
| lanes on the ring (CI, b580513) | tt | 4.325 ps | 4.431 ps | -3.43 ps | ph4 falling |
| half-size front end, 10-fin keepers (a0eb9fa) | tt | 0.889 ps | 0.889 ps | +0.83 ps | ph0 rising |
| half-size front end, 6-fin keepers (72432d5) | tt | 1.408 ps | 1.409 ps | +0.80 ps | ph1 rising |
| half-size front end, 6-fin keepers (72432d5) | ff | 1.522 ps | 1.522 ps | +0.99 ps | ph1 rising |

The weaker keepers let the front end fed by stage 0 follow a little of the short
(ph1's rising edge 1.41 ps against 0.75 ps), which leaves 1.1 ps to the row, while
they take 0.25 ps off phase_spacing, which had 0.03 ps to its limit. The front end's
footer at 40 nm changed nothing, so the inverters and keepers set its mismatch.
