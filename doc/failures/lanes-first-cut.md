# Lane buffer: first cut skewed the duty cycle by 0.8%

The first lane buffer had the present topology (an NMOS pair reading rph_k against rph_k+4, a PMOS mirror load, two inverters into the lane) with a 12-fin pair, an 8-fin mirror, a 4-fin tail and phase_buf's inverters (4:3, then 10:8). In side runs outside signoff (the ring with eight such buffers, tap buffers and tap loads, vctrl at VDD/2, 0.15 fF, schematic) its lane output ran at 50.81% (tt, band 10), 50.82% (ss, band 4) and 50.90% (ff, band 16). A single ring node in the same runs was high for 54.8 to 55.6% of the period, so the buffer had removed the ring's own skew. Its rise delay was 2.0 ps shorter than its fall delay at every corner.

Threshold offsets of one sigma on each of its devices in turn, at ss, moved the lane's rising edge by 0.35 ps (root sum of squares). The mirror pair, the 12-fin inputs, the first inverter's NMOS and the 10-fin output PMOS gave almost equal shares.

## Cause

The output d2 rises through the mirror, whose diode node has to settle first, and falls directly through the input device. An inverter switching near mid-rail reads that as an earlier fall. The output PMOS sets the lane's rise into 10 fF, so its threshold offset moves the edge as much as the pair's does.

## Fix

The pair and mirror were doubled (24 and 16 fins, 8-fin tail), which keeps the pair's speed and halves its offset variance, and the inverters were doubled (then 20:16 at the output). The first inverter's pull-up was then set by sweeping its fins: 8 gave +0.83% at ss, 12 gave -0.39%, and 10 gave +0.13 to +0.26% at the three corners. With 10 the phases bench at ff printed 0.52% at band 0 without mismatch (8.1 GHz, where a fixed skew is a larger share of the period), so the cell takes 11 fins, which held every corner and band 0 within 0.35% in side runs. The one-sigma sweep at ss then gave 0.23 ps on the rising edge and 0.17% on the duty cycle.
