# Pump: up source out of headroom at ss and 0.45 V

At ss (0.665 V, 125 C) with vctrl at 0.45 V the up switch drops 50 mV, which leaves 0.16 V across the up source. The first up source was an eight-high stack of 200-fin PMOS (1600 fins, the same as the down source). There it ran at gm/ID 8.4 at 0.35 V and near triode at 0.45 V, and the net charge per 25 ps overlap at 0.45 V was -0.23 fC against the 0.05 fC budget, while tt and ff stayed within about 0.1 fC. With so little output resistance, the top drain's swing while the switches cross moves the up current during the overlap itself.

The changes below were each run at tt, ss and ff with the charge deck of the pump bench (the down switch to `out` at 24 and 28 fins and 3-fin front-end drivers throughout). Figures are the net charge into the held output per overlap.

| Up source | Fins | ss, 0.45 V | ss, 0.25 V | tt, 0.25 V | ff, 0.35 V | Worst |
|---|---|---|---|---|---|---|
| 8 high, 200 fins each | 1600 | -0.233 fC | 0.068 fC | -0.039 fC | -0.069 fC | 0.233 fC |
| 8 high, 300 fins each | 2400 | -0.175 fC | 0.079 fC | -0.052 fC | -0.074 fC | 0.175 fC |
| 4 high, 600 fins each | 2400 | -0.035 fC | -0.030 fC | -0.116 fC | -0.129 fC | 0.129 fC |
| 6 high, 400 fins each (kept) | 2400 | -0.087 fC | 0.048 fC | -0.075 fC | -0.093 fC | 0.093 fC |

A shorter, wider stack gives the same fin count (so the same matching) at a lower saturation voltage. It also gives more drain capacitance on the switching node, which moves charge the other way at tt and ff. The kept six-high stack still misses the 0.05 fC budget at every corner. The spread across corners at 0.35 V (0.05 fC at ss against -0.09 fC at ff) is more than a switch trim can centre.

We also tried 48-fin up switches (out and replica side) to cut the 50 mV drop. At ss the charge went from -0.175 to -0.204 fC at 0.45 V and from 0.079 to -0.185 fC at 0.25 V, because the extra switch charge outweighs the headroom gained, so the switches stayed at 32 fins. They were refitted later for the net charge per overlap, with SLVT NMOS switches to `out` (see the note on the pump's overlap charge in doc/attempts).
