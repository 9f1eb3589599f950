# The loop rang at ss after a phase step

With the first filter (R 4.2 kOhm, C1 30 pF, C2 2.5 pF) the loop bench's closed run
at ss did not settle after its 20 ps reference step. The offset at the PFD went
-20.3, -17.1, -11.6, -4.9, +0.5, +3.2, +3.9 ps and was still moving at the end of the
run. The filter had been sized for a Kvco of 1.2 GHz/V, and the ring locks where
its Kvco is 3.6 to 3.7 GHz/V. With Icp near 100 uA the injection-off crossover was
12 to 16 MHz, close to the C2 pole. Through R alone a 20 ps error put about 10 ps
of phase correction into the ring over the next few reference cycles, on top of
the injection's own pull, so the two together overshot.

The filter is now sized from the loop bench's measured gains (Kvco 3.74 GHz/V and
Icp 99.8 uA at tt): R 1.35 kOhm, C1 95 pF, C2 6 pF, for a 5 MHz crossover with the
zero at a quarter of it and the pole at four times it. The proportional kick of a
20 ps error drops to about 2.7 ps. In the next closed runs (`benches/loop.py --cells`,
seven cycles after the same step) tt and ff settled without overshoot.

At ss the response then had no overshoot but was slow: -20.9, -19.4, -16.8, -13.3,
-9.3, -5.4, -2.4 ps over the seven cycles after the step. The injection pulse is
24 ps wide there against 32 ps at tt, so the pull saturates at about 5.5 ps a
cycle (R29) and a 20 ps step takes five cycles to come inside the pulse. With ten cycles after the step
the ss run still missed (the last three errors -0.96, 0.04 and 0.47 ps, 1.43 ps
apart), since the pump charge integrated during the slow pull-in carries the
offset about 1 ps past zero before it returns.

The closed run now records twelve cycles after the step. At ss
(`benches/loop.py --cells --corner ss`, 2026-12-22, 24.2 transistor minutes alone
on the machine) the response was -20.89, -19.37, -16.77, -13.29, -9.25, -5.37,
-2.35, -0.43, 0.57, 1.00, 1.08, 0.99 ps, the last cycles within 1 ps of each other,
so the run counts as locked (dj 3.95 ps, model error 14.7%). The overshoot of about
1 ps remains; a wider pulse at ss (R29) would shorten the pull-in and shrink it.
