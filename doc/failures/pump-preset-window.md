# Pump bench: the preset run ended before C1 had settled at ss

When the filter went to 95 pF for C1, the pump bench's preset run (300 ns) ended at ss while C1 was still outside 1% of vmid. The bench stopped with "never settled", so `pump_mismatch` and `preset_hold` gave no value at ss, and the planted amplifier fault could not be told apart from the unfaulted run. The preset switches were fine: C1 settles in 219 ns at tt and 342 ns at ss, and the controller holds preset through the wait and the band search, at least 0.69 us at 300 MHz. The run now goes to 1 us with 50 ps steps.
