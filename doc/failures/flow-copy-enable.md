# Copy enable on the divider's bit 0 clock

The first run of the stock flow on the controller used RVT cells only (`python3 benches/flow.py --work build/flow`, 2026-12-23). It routed with no violations and met hold at both corners (13.98 ps at the fast corner, 36.25 ps at the slow one), but the slow corner missed setup by 10.93 ps against its own ring (138 ps, div_state[0] at 3.6 GHz) and by 24.28 ps against the fast ring (102 ps) that the flow builds for.

Every failing path was the same one. Bit 1 of the divider is the load enable of the 14 copy flops clocked on bit 0. It moves one stage after bit 0 falls and must reach the copies before bit 0 rises again, so at 4.9 GHz it has a ring period less a stage, about 80 ps, for the input buffer, a fanout of 15, the enable mux and the setup of an ASAP7 flop with asynchronous reset. Its own input buffer and two repair buffers took about 90 ps at the slow corner, and the flop's setup another 28 ps. The setup check of the same bit into the synchroniser failed by 1.28 ps for the same reason.

The repair could not shorten the path with RVT cells alone. With LVT cells allowed (`ASAP7_USE_VT = RVT LVT`) the slow corner met its own ring by 11.83 ps but still missed the fast ring by 8.66 ps. With SLVT cells as well (`RVT LVT SLVT`) every corner met: 30.68 ps at the slow corner against its own ring, 7.68 ps against the fast ring, 34.31 ps at the fast corner, and hold 13.30 ps at the fast corner. The repair swapped 159 cells to LVT and 328 to SLVT, of 2,885, and the power at the slow corner rose from 0.504 to 0.570 mW.

The path is still the tightest in the controller. Clocking the copies on the rise of bit 1 instead of an enabled bit 0 rise would remove it, at the cost of one ring period of the margin that the count's copy now has.
