# Loop bench: the release of vctrl kicked the filter, and the window missed its gate at ss

With the single equilibrium probe, the loop bench at ss (`signoff sim ... loop --corner
ss`, schematic, 2026-12-24, on a machine shared with other runs) locked, but its
jitter window carried -0.036, -0.042 and then -0.039 fC a cycle of net charge against
a gate of 0.037 to 0.038 fC, so the last two runs gave no deterministic jitter (the
window would have read 2.42 and 2.41 ps).

## Cause

The charge on C1 and C2, read at every reference edge of the closed run, rose by
0.17 to 0.25 fC in the cycle where vctrl was released and then fell by 0.03 to 0.05 fC
a cycle through the window. vctrl started the window 23 to 39 uV above the probe's
equilibrium at every corner, and the injection-on tracking loop is first order with a
time constant near a microsecond, so the window read the loop working that off.

The first guess was the pump's charge from the closed run's start, which is up to a
picosecond off its settled offset. Holding vctrl through the first two cycles moved
the window's charge at ss from -0.042 to -0.039 fC only. Read at 20 ps steps around
the release, vctrl jumps 34 uV within 100 ps of it and settles 7 uV up. The release
came half a period before a reference edge, which is where the reference falls, and
every falling edge kicks vctrl by about +0.2 fC that mostly returns within 300 ps.
With the hold opening on that edge, the part that would have returned through the
hold stayed on the filter. Which devices couple the falling edge onto vctrl was not
traced.

## Fix

The closed run now holds vctrl through the first two cycles and releases it a
quarter period before the window, 1 ns after the falling edge, where vctrl is
quiet to its 0.7 uV ripple.
