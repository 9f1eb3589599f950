# Pump: charge-injection compensation on the switch outputs

The specification's pump puts half-size NMOS and PMOS devices on the switch outputs, drain tied to source and gate driven in antiphase to each switch, so that a dummy takes up the channel charge a switch releases. Design review item R19 asks for a form of these that converges at tt, ss and ff in the pump bench. We found none, and cp_core carries no compensation devices.

## Attempts

Every attempt below was a scratch copy of cp_core run through the bench script or through scratch copies of its decks (folder `/work/scratch/helperP/runs/NAME/CORNER`), on the schematic. The gates of the dummies sit on the switch drives from cp_s2d (`upb` for the NMOS dummy of the up switch, `up` for its PMOS dummy, and the same for down). Because the reference branch is a second cp_core with `out` and `rep` on one node, every device placed there between `out` and `rep` has its drain on its source in that branch. A run marked "op only" stops each of the seven bench decks after its first analysis.

| Form | Switch set | Result | Run |
|---|---|---|---|
| half-size LVT dummies on `out` (16, 16, 12, 14 fins) and `rep` (16 each), drain tied to source | first | singular matrix in the DC deck at tt, ss and ff | `capsA` |
| the same, on `out` only | first | singular matrix in the DC deck at tt, ss and ff | `capsOutTied` |
| drain and source each tied to `out` through 10 ohm | first | singular matrix in the DC deck at tt, ss and ff | `capsRes2` |
| drain on `out`, source tied to `out` through 10 ohm | first | tt passed the DC deck and failed in `preset_on`, ss and ff singular in the DC deck | `capsRes1` |
| one 16-fin NMOS dummy on `out` | first | op only: singular matrix in 13 of the 21 decks over the three corners | `d2n_ops2` |
| one 16-fin NMOS on `out`, drain tied to source, gate held at vdd or at vss | first | op only: singular matrix in 6 of 21 decks for either gate | `d9`, `d10` |
| the same, with the reference branch on a copy of the first cell (scratch cp.sp) | first | op only: no warning | `d9_rs`, `d10_rs` |
| one 16-fin NMOS dummy on `out`, gate on `upb`, reference branch as above | first | op only: singular matrix in 9 of 21 decks | `e1_rs` |
| as above in RVT, SLVT and SRAM flavours | first | op only: singular matrix in 7, 13 and 12 of 21 decks | `g_rvt_rs`, `g_slvt_rs`, `g_sram_rs` |
| half-size dummies on `out` (14, 19, 14, 12 fins, flavours of the switches), drain tied to source | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_tied` |
| the same, drain and source each to `out` through 10 ohm | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_res2` |
| 8-fin devices with the gate on `out` and drain and source on the antiphase drive | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_gout` |
| half-size dummies from `out` to `rep` | o3 | singular matrix in the DC deck at tt, ss and ff | `r19_orep` |
| `r19_tied` with the KLU solver in place of SPARSE (scratch only, the bench options unchanged) | o3 | singular matrix in the DC deck at tt, ss and ff | `opt_klu` |
| 0.1 fF capacitors from `up` and `dn` to `out` | o3 | charge decks only: singular matrix at ss and 0.45 V, net charge moved by up to +0.024 fC | `sp_lin10` |

The "first" switch set is the LVT set that the cell had before R20, and "o3" is the set of that name in pump-overlap-charge.md, one fit step before the kept one.

Half-size dummies drawn from the pump's own switches also make the overlap worse where the decks ran to the end despite the warnings (`sp_tied` against `sp_o3`, charge decks at all three corners). We read the peak of the running charge into the held output over the overlap from each deck's `i(vout)`. It rose at six of the nine points (for example from 0.29 to 0.53 fC at tt and 0.25 V), and the net charge per overlap moved by up to 0.065 fC at ss. We put this down to the dummy gates, which add load on the cp_s2d drivers.

## What the spike is made of

In the held-output decks of the o3 set, the running charge halfway through the overlap lies between +0.14 and +0.33 fC at 0.25 V and between -0.27 and -0.64 fC at 0.45 V. We read it as the up and down switches turning on at different times, a difference that changes sign across the vctrl range. A fixed capacitor from a switch drive can only shift it by one amount at every vctrl, and 0.1 fF per drive already moved the net charge per overlap by up to 0.024 fC. We left the spike as it is.
