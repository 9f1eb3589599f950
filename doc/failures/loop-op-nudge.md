# Loop: closed run without an operating point at ss

With the widened bias and pump amplifier, the loop bench at ss (schematic, 0.15 fF, a worktree run of 2026-12-22) found its equilibrium at 325.7825 mV. The closed run held there had no operating point: dynamic gmin, true gmin and source stepping all failed, and so did the transient operating point. The retry with larger iteration limits failed the same way, so the bench stopped with "timestep too small".

The same deck cut to 50 ps converged at 1 uV above and 10 uV below the hold, and with a 100 Mohm shunt in place of 1 Gohm, but failed again at the hold itself. So the failure belongs to isolated held voltages and not to the circuit. With every wire doubled a helper found a point (354.6435 mV) that failed from -1 to +2 uV and converged 50 uV below.

Fix: the bench's last two tries move the hold by +1 uV and then -50 uV (3.5 and 175 kHz of ring frequency), and the log names the try used. The closed run at ss then needed the +1 uV try in the worktree run and locked. The cause inside the solver is not found.
