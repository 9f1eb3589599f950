# Window monitor hysteresis at ff

The first vmon fed its NAND output latch straight from the StrongARM nodes. The latch input load depends on the state it holds, so the comparator favoured its last decision. At ff the high comparator did not switch from 0 to 1 until vctrl was 20 to 40 mV above the 0.6 VDD tap, while it read correctly when it started from 1.

Each comparator node now drives a one-fin inverter, and a NOR latch sits behind the inverters, so the comparator sees the same load in both states. The high comparator now switches within 20 mV of its tap at tt, ss and ff, with no hysteresis, and both outputs read correctly with vctrl 15 mV either side of each tap at all three corners.
