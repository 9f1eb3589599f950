# PFD charge gain through zero

At tt the PFD section of the pfd bench gives a charge gain of 115.5 uA against Icp 99.8 uA (+15.7%), with static_err_ps 0.12 ps. The bench runs at ss and ff give +15.1% (1.19 ps) and +13.7% (0.56 ps). Design review item R16 asks for 10%.

Each attempt below was run on the schematic with the bench's PFD deck at tt only, from scratch decks outside signoff (offsets 0, 0, 0, ±1 and ±10 ps, folders /work/scratch/helperD/runs/NAME). The gain is the net charge change over the ±1 ps pair. Attempts 1 and 2 were run in these scratch decks only.

| Attempt | Change | up / dn at zero (ps) | Gain ±1 ps (uA) | Gain ±10 ps (uA) | Run |
|---|---|---|---|---|---|
| baseline | none | 33.0 / 32.3 | 112.1 | 105.9 | base_tt |
| 1 | reset pull-ups on fire and qb (Mpeuc, Mpedc, Mpcub, Mpcdb) 1 to 3 fins | 24.0 / 23.7 | 139.7 | 119.4 | v1_tt |
| 2 | attempt 1 plus qb pull-downs (Mncua, Mncub, Mncda, Mncdb) 2 to 4 fins | 26.4 / 26.0 | 116.4 | 107.3 | v2_tt |
| 3 | qb pull-downs 2 to 4 fins, qb reset pull-ups 1 to 2 fins | 34.8 / 34.2 | 100.1 | 99.0 | v3_tt |

Attempt 1 made things worse, because faster reset pull-ups bring the reset in while the lagging side is even less settled. Attempt 3 brings the tt gain to within 1% of Icp in the scratch deck, and it lengthens the pulses by 5%. It went into cells/pfd.sp, and the pfd bench (`signoff sim` of bench pfd at each corner, 2026-12-22, schematic) gives:

| Corner | Gain over Icp through zero | Worst over +-20 ps | static_err_ps | up / dn (ps) |
|---|---|---|---|---|
| tt | +4.5% | -7.8% | 0.17 | 34.8 / 34.2 |
| ss | +3.7% | +9.6% | 1.25 | 48.2 / 47.5 |
| ff | +2.7% | -7.6% | 0.65 | 26.6 / 26.1 |

The bench's gain is a fit over its offsets, which is why it differs from the +-1 ps pair above.
