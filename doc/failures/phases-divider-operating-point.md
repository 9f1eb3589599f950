# Phases bench: no operating point at ss with some seeds

The first runs of the phases bench at ss stopped at seed 3 with "Transient op failed, timestep too small". The bench then started the ring by `.ic` on ph3 and ph4, as the loop bench does. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node read nan. Gmin stepping also failed for the nominal circuit and several other seeds at ss, which found their points by source stepping. Neither larger iteration limits (`itl1=1000 itl2=500`), a shunt of 0.1 or 10 Gohm, a larger gmin nor a `.nodeset` of the whole nominal operating point helped. Starting the ring from its own hold instead got seed 3 through at vctrl 324.821 mV and failed again at 324.840 mV.

## Cause

The divider on tap 0 and the dummy flop on tap 1 are TSPC flops, and with the clock standing still each leaves its `qbi` node floating, with neither stack conducting. Leakage then sets those nodes, and in the nominal point at ss `xdiv.xbit1.qbi` and `xdiv.xbit1.s2` sat at 0.32 and 0.36 V. A chain of such nodes, one flop clocking the next, makes the matrix badly conditioned, and at 125 C the mismatch of one seed is enough to tip it. With the ring mismatched and the divider nominal, or the other way round, the same seed converged.

## Fix

The bench pins `qbi` of each of the five flops low with `.ic`, which holds only while the operating point is found. Seed 3 at ss then completed dynamic gmin stepping at once, and so did all 25 runs of the final ss run (`build/signoff/phases_helper_ss`). The divider's count at the start of a run does not matter here, since only its clock input loads tap 0. The bench also starts the ring from its hold, with the bias enabled from the beginning.
