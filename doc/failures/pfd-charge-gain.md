# PFD charge gain above Icp

The net pump charge through zero offset rose 14 to 16% faster than Icp times the offset at every corner. The excess was in the falling edges of q, not in the pump, the edge gates or the lock detector. Removing the lock detector from the deck changed the gain by less than 1%, and the edge gates and the rising q edges follow the offset to within 2%.

The cause is the q latch. The reset reaches the PFD about 9 ps after the later q rises. By then the qb node of the lagging side is still at 200 to 340 mV, because its NAND pulls down through a two-fin stack. The qb node of the leading side has settled at 0 V. The lagging side therefore resets a few ps sooner, and its pulse gets shorter as the lead grows. At tt, up minus dn grew 1.22 ps per ps of offset near zero.

The fix is a stronger qb NAND pull-down (2 to 4 fins) with a 2-fin reset pull-up on qb (attempt 3 of the PFD charge gain attempts). The pfd bench on the schematic (`signoff sim` of bench pfd, 2026-12-22) then gives a charge gain 4.5% (tt), 3.7% (ss) and 2.7% (ff) over Icp, at most 9.6% off anywhere over 20 ps each side, `static_err_ps` 0.17, 1.25 and 0.65 ps, and up and dn pulses of 34.8, 48.2 and 26.6 ps.

The pump switches were refitted afterwards for the net charge per overlap. On the new pump the same bench gives 2.5% (tt), 5.3% (ss) and 6.4% (ff) over Icp through zero, at most 10.7% off anywhere over 20 ps each side (ss), and `static_err_ps` 0.14, 0.66 and 0.02 ps.
