# Injection strength across the corners

The plan asks for β of 0.3 to 0.45 per pulse at the bands that serve 3.2, 4.0 and
4.8 GHz, at every corner and at both wire loads. The pulse is the window from q3
rising to qn4 falling in the injector's replica line, one replica stage wide, and
it drives the 12-fin SLVT switch across ring stage 0.

## Attempts

Every row is the pfd bench's band measurement with the priming edge, at 0.15 fF on
the schematic unless the row says otherwise, run outside signoff in scratch folders
(`/tmp/pulse/runs/NAME_CORNER_bBAND_wWIRE`). A slot is T/8 of the ring's own period,
and the null gap is the ring offset where the PFD sees ph0 and `refc` together less
the injection null.

| Attempt (NAME) | ss, band 4 | ss, band 9 | tt, band 16 | ff, band 30 |
|---|---|---|---|---|
| landed injector (baseP) | β 0.10, 0.59 slot, peak 562 mV, null gap -4.8 ps | | | |
| pre-driver pair, LVT (X) and SLVT (X2P) | first edge only: β 0.34 to 0.42, pulse 9 to 14 ps after `refc` | | | β 0.59, 1.12 slots, null gap -2.6 ps |
| gate doubled, LVT stack (Y) | β 0.28, 0.65 slot | | | |
| gate doubled, SLVT stack, bank 0.3 fF, drivers 8/6 SLVT (Z) | β 0.43, 0.92 slot, null gap 0.3 ps | β 0.51, 0.98 slot | | β 0.59, 1.25 slots, null gap 4.1 ps |
| as Z, every gate device SLVT (Z3) | β 0.28, 0.71 slot | | | β 0.60, 1.13 slots, null gap 5.3 ps |
| as Z, 48-fin pull-ups (Z5) | β 0.33, 0.77 slot | | | β 0.60, 1.17 slots |
| as Z5, NMOS pull-up on q4 to end the pulse on a rising edge (Z6) | β 0.28, 0.71 slot | | | β 0.60, 1.05 slots, null gap 7.1 ps |
| 40-fin pull-ups, bank 0.4 fF (F1) | β 0.31, 0.77 slot | | | β 0.60, null gap 3.0 ps |
| 40-fin pull-ups, bank 0.6 fF (F2) | | β 0.24, 0.67 slot | | β 0.60, 1.07 slots, null gap 0.7 ps |
| no bank on `pulse_n`, banks on the switch gates (G1, G2) | β 0.51, 1.09 slots | β 0.44, null gap 0.3 ps | | β 0.61, 1.27 slots, null gap 3.8 ps |
| 32-fin pull-ups, bank 0.6 fF (F3) | | β 0.30, 0.75 slot | β 0.57, 1.00 slot | |
| 56-fin pull-ups, bank 0.6 fF (F4) | | | β 0.51, 0.86 slot | β 0.59, 0.99 slot |
| 28-fin pull-ups, bank 0.6 fF, drivers 8/6 (F5) | β 0.25, peak 592 mV | 0.30 fF: β 0.32 | | |
| as F5, drivers 12/4 (F6) | β 0.47; 0.30 fF: β 0.46 | | | |
| as F5, drivers 10/5, kept (F7) | β 0.39, 0.91 slot, peak 618 mV, null gap 0.4 ps | β 0.44, 0.91 slot, null gap 0.5 ps | | |

The kept design (F7) in the pfd bench itself (`signoff sim signoff/gigainject.toml
pfd`, schematic; outputs in `build/signoff/pulse_pfd_*`):

| Corner, wire | Bands for 3.2 / 4.0 / 4.8 GHz | β | Width (slots) | Null gap (ps) | Static offset (ps) |
|---|---|---|---|---|---|
| tt, 0.15 fF | 16 / 11 / 7 | 0.59 / 0.58 / 0.57 | 1.11 / 1.09 / 1.08 | 0.21 / 0.34 / 0.36 | 0.27 / 0.40 / 0.42 |
| ss, 0.15 fF | 9 / 6 / 4 | 0.44 / 0.41 / 0.39 | 0.91 / 0.90 / 0.91 | 0.49 / 0.30 / 0.37 | 0.09 / -0.11 / -0.04 |
| ff, 0.15 fF | 30 / 21 / 15 | 0.61 / 0.60 / 0.60 | 1.21 / 1.19 / 1.18 | 0.09 / 0.08 / 0.10 | 0.26 / 0.25 / 0.27 |
| ss, 0.30 fF | 9 / 6 / 3 | 0.43 / 0.39 / 0.36 | 0.91 / 0.90 / 0.91 | -0.76 / -0.95 / -1.15 | -1.25 / -1.46 / -1.66 |

The ss run at 0.15 fF picked its bands from a line through two anchors (band 4 for
4.8 GHz is 3.0% slow). The tt run and the ss run at 0.30 fF were made with the
present band choice, which checks each pick against its neighbours (bands within
-1.8 to +2.5% of the targets, 11 to 13 minutes a run). At ss with 0.30 fF
the switch gate peaks at 617 to 634 mV, 93 to 95% of VDD, so the pulse does not
quite reach the rail; Δτ reaches -2.47 ps and x_null -1.16 ps, over their 1.5 and
0.8 ps lines, while their sum with the PFD zero stays at 1.66 ps.

## Why tt and ff stay high

At ss β follows the pulse width, at about 0.45 per slot. At tt and ff it stays at
0.51 to 0.61 for pulses from 0.86 to 1.27 slots. There the switch is strong enough
that the stage's differential voltage settles during the pulse to a share set by
the switch's conductance against the stage's own drive, and a wider or narrower
pulse changes little until it falls well under a slot. A pulse narrow enough for β
0.45 at ff (under about 0.7 slot, judging from the trend) leaves ss far below 0.3,
because every delay in the gate grows from ff to ss much faster than the starved
ring stage's does. Bringing all three corners inside needs a switch whose strength
tracks the ring's drive, for example a smaller switch at ring stage 0 with the
pulse at its present width. The switch belongs to the ring stage, and the earlier
note on the pulse width records an 8-fin switch at tt with β 0.37 to 0.47 but a
larger switch null shift.
