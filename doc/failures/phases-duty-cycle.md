# Lane outputs run at 55% duty

The phases bench finds every lane output high for 54.5 (ss) to 56.1% (ff) of the period at 4.00 GHz with no mismatch, against the `duty_cycle` limit of 50 ± 2%. The error is the same on all eight phases, so it is systematic and not a matter of mismatch, which adds a sigma of only 0.32 to 0.43% on top.

| Corner | duty error, nominal (%) | duty error, worst of 20 seeds (%) | duty sigma (%) |
|---|---|---|---|
| tt | 5.36 | 6.27 | 0.36 |
| ss | 4.50 | 5.65 | 0.43 |
| ff | 6.15 | 6.90 | 0.32 |

These come from the schematic, in the bench runs `build/signoff/phases_helper_{tt,ss,ff}`, with `phase_buf` as the lane buffer.

## Cause

The error is already on the ring nodes. In a side run at tt (band 11, vctrl 350 mV, 3.94 GHz, schematic), rph0 was above mid-rail for 55.0% of the period, and the lane buffer added 0.4%. The differential signal rph0 − rph4 has a duty cycle of 50.0%, as it must. The single-ended waveforms cross each other well above mid-rail, because the pull-ups are full SLVT devices while the pull-downs are starved by the footer, so each node rises early and falls late when read at VDD/2. In that run the single-ended duty cycle reaches 50% only for a threshold near 0.47 V, or 0.67 VDD.

The `phase_buf` input inverter (4:3 fins) switches close to mid-rail. Its comment says it keeps the output within 0.3% of the input duty cycle, and it does, but the input itself is 5% off.

## Fix

Each lane now has its own buffer, `lane_buf`, which compares rph_k with rph_k+4 in an NMOS pair with a PMOS mirror load and then drives the lane through two inverters. It switches at the differential crossing, so the ring's single-ended skew no longer reaches the lane. The eight buffers are placed by the parent `lanes`, which the macro and the benches include, and every ring node carries two buffer inputs (its own lane's inp and the opposite lane's inn). The injector's dummy stage carries the same pair on `refc` and `refcn`. The remaining skew of the buffer itself (its output rises through the mirror) is taken out by the first inverter's threshold, as the note on the first cut of the lane buffer describes.

The phases bench now also prints the duty cycle without mismatch at bands 0, 16 and 31 with vctrl at VDD/2. The runs below are from the schematic at 0.15 fF, in `build/signoff/lanes_phases_{tt,ss,ff}`.

| Corner | band 0, no mismatch (%) | band 16 (%) | band 31 (%) | 4 GHz band, no mismatch (%) | worst of 20 seeds (%) | duty sigma (%) |
|---|---|---|---|---|---|---|
| tt | 49.95 to 49.98 | 50.01 | 50.00 | 50.01 (band 10) | 0.48 | 0.25 |
| ss | 49.64 to 49.68 | 49.95 to 49.96 | 49.97 | 49.87 (band 5) | 0.64 | 0.28 |
| ff | 50.21 to 50.24 | 50.10 to 50.11 | 50.07 | 50.09 (band 19) | 0.51 | 0.23 |

Band 0 runs at 5.9 (ss) to 8.1 GHz (ff), where the buffer's fixed skew of a few tenths of a picosecond is the largest share of the period. The `duty_cycle` row (2%) is met at every corner with at least 1.3 points of margin. At ss with 0.30 fF of wire the bench gives 0.70% worst of 20 seeds, and 49.59 to 49.62% at band 0 without mismatch (`build/signoff/lanes_phases_ss_w030`).

The tap buffers are still `phase_buf` and read one node, which is right for them: the PFD compares `refc` and ph0 through equal taps, so their common skew cancels.
