# Pump: mismatch run over 3% at ss

The first pump_mc run (30 seeds, 12 mV/sqrt(fins) on every transistor of the pump and its bias) gave a worst sample of 2.06% at tt and 2.59% at ff, but 3.94% at ss (seed 10), against the 3% limit. The worst point of every bad seed was vctrl = 0.45 V, where the up source has the least headroom at ss and its output conductance is largest.

Running seed 10 at ss with the offsets on one block at a time showed where it came from. With the nominal mismatch at 0.45 V being 0.53%, each block alone gave:

| Offsets only on | Mismatch at 0.45 V |
|---|---|
| bias | 1.62% |
| amplifier | 1.17% |
| pump core | 1.12% |
| reference core | 1.07% |
| buffer, input stages | 0.53% (no change) |

The bias is a beta multiplier with 4-fin core devices and 2-fin diodes for nbias and pbias. A few millivolts on those devices moves the pump current by several percent, and a larger current leaves the up source even less headroom at 0.45 V. The amplifier's 8-fin input pair and mirror load give an offset sigma of about 8 mV, which the up source's output conductance turns into current.

Fix: every device of the bias core, the two output mirrors and both diodes were made four times wider, with the core resistor a quarter of its value, so that current densities and node voltages stay where they were. The amplifier's input pair and mirror load went from 8 to 32 fins, and its second-stage PMOS from 32 to 128 fins to keep the same current density as the load. The pump_mc worst sample is then 2.03% (tt), 2.22% (ss) and 2.55% (ff), the pump bench's own mismatch at ss drops from 0.53% to 0.38%, and the osc bench's figures are unchanged. The bias then draws 80 uA more at tt (an operating point of the bias alone), and nbias and pbias move by less than 10 uV.
