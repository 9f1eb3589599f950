# Loop bench: the closed run's start moved vctrl, and the window missed its gate at ss

With the single equilibrium probe, the loop bench at ss (`signoff sim ... loop --corner
ss`, schematic, 2026-12-24, runs loop1 and loop2 on the machine shared with other runs)
locked, but its jitter window carried -0.036 and then -0.042 fC a cycle of net charge
against a gate of 0.037 to 0.038 fC, so the second run gave no deterministic jitter
(the window would have read 2.42 ps).

## Cause

The closed run was released half a period before its first counted edge. It starts up
to a picosecond off its settled offset, and at ss the first two injected cycles read
+0.50 and +0.04 ps against -0.45 ps settled. The pump's charge from those cycles, and
about 0.05 fC when inj_en rose together with the release, went onto C2 and C1 and
raised vctrl by 29 uV (332.561 to 332.590 mV at the window's start). The
injection-on tracking loop is first order with a time constant near a microsecond,
so over the window the offset ran back through the null and the pump read -0.029 to
-0.044 fC a cycle, cycle by cycle from the charge on C1 and C2. The probe's
equilibrium was right: the held segment's charge and the closed run's offsets agree
within 0.05 ps. At tt and ff the same start moved vctrl by 30 to 60 uV, but the
window there read 0.014 and -0.001 fC.

## Fix

The closed run now holds vctrl until half a period before the window's first cycle,
so the start's charge goes into the hold and the window begins at the equilibrium.
The hold still opens after the start has settled and before the window.
