# Lane outputs run at 55% duty

The phases bench finds every lane output high for 54.5 (ss) to 56.1% (ff) of the period at 4.00 GHz with no mismatch, against the `duty_cycle` limit of 50 ± 2%. The error is the same on all eight phases, so it is systematic and not a matter of mismatch, which adds a sigma of only 0.32 to 0.43% on top.

| Corner | duty error, nominal (%) | duty error, worst of 20 seeds (%) | duty sigma (%) |
|---|---|---|---|
| tt | 5.36 | 6.27 | 0.36 |
| ss | 4.50 | 5.65 | 0.43 |
| ff | 6.15 | 6.90 | 0.32 |

These come from the schematic, in the bench runs `build/signoff/phases_helper_{tt,ss,ff}`.

## Cause

The error is already on the ring nodes. In a side run at tt (band 11, vctrl 350 mV, 3.94 GHz, schematic), rph0 was above mid-rail for 55.0% of the period, and the lane buffer added 0.4%. The differential signal rph0 − rph4 has a duty cycle of 50.0%, as it must. The single-ended waveforms cross each other well above mid-rail, because the pull-ups are full SLVT devices while the pull-downs are starved by the footer, so each node rises early and falls late when read at VDD/2. In that run the single-ended duty cycle reaches 50% only for a threshold near 0.47 V, or 0.67 VDD.

The `phase_buf` input inverter (4:3 fins) switches close to mid-rail. Its comment says it keeps the output within 0.3% of the input duty cycle, and it does, but the input itself is 5% off.

## Fix

Open, because the cells were not changed here. We see three ways to mend it, roughly in order of preference:

- A lane buffer that compares rph_k with rph_(k+4), for example a small differential pair or a cross-coupled pair of inverters on the two nodes ahead of the output stage, so that it switches at the differential crossing. Its duty cycle is then 50% up to mismatch at every corner, band and vctrl.
- A higher switching point in `phase_buf`, near 0.67 VDD. This is the smallest change, but the crossing level moves with corner, band and vctrl, so it would need checking over all three.
- A ring whose crossing sits at mid-rail, with the pull-ups starved as well. This moves the tuning curves and the injection, so it is the largest change.

Any of them also changes the tap buffers, which are the same cell, so the pfd and loop benches must be run again afterwards.
