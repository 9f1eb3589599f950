# Loop bench: the jitter window missed its charge gate at ss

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

Releasing a quarter period before the window (loop4) moved the charge at ss only to
-0.037 fC, so the falling edge was not the cause either. Most of the 0.12 to 0.26 fC
in the release cycle is the first half-pulse of the window's first edge, which the
charge read at each gated reference edge counts there.

What the runs do show is that the probe's held charge at ss moved by 0.09 fC a cycle
at the same vctrl and nearly the same offsets (+0.135 fC in loop4, +0.047 fC in loop5
at 332.458 mV) when only the hold changed from a 1 mOhm resistor to the bench switch
that the closed run uses. Source stepping ramps the switch's control too, so the two
decks reach their operating points by different paths, and the pump's nearly floating
stack nodes can settle differently (the subject of the pump's charge-injection item in
`signoff/pending`). The probe then measured a pump in another state than the closed
run's. This was not traced to a node.

## Fix

The probe now holds vctrl through the same bench switch as the closed run, opens it for
two cycles to read the closed loop's own charge on C1 and C2, and steps from there
(loop5). The closed run holds vctrl through its first two cycles and opens a quarter
period before the window. In loop5 the window carried 0.0012, 0.0107 and -0.0106 fC a
cycle at tt, ss and ff against gates of 0.034, 0.040 and 0.038 fC.
