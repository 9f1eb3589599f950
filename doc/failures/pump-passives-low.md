# Pump: mismatch over 1% at ss with the passives low

`make crossings` (doc/crossings/ss_passives.txt, schematic, 2026-12-22) runs the pump bench at ss with rfac = cfac = 0.8. Its mismatch over 0.25 to 0.45 V is 1.79% against the 1% limit, while the same corner with nominal passives gives 0.38%.

The bias is a beta multiplier whose current goes as one over the resistor squared, so 0.8 of Rs raises the pump current from 113 to 177 uA. At 0.45 V and ss the up source then has no headroom left, and its output conductance turns the amplifier's small error into mismatch.

Status: open (listed under crossing_runs). A bias whose current does not follow the resistor this steeply, or an up source with more headroom at 177 uA, would mend it.
