# Loop bench: the equilibrium secant stepped from two charges that hardly differed

In `make wires` of 2026-12-23 (0.30 fF, schematic) the loop bench at tt probed the
equilibrium at 353.55 mV (after the step-size shift) and 353.50 mV and read settled
charges of -0.029 and -0.028 fC a cycle. Icp, Kvco and beta give a slope of about
-0.67 fC/mV, so 0.04 mV should have moved the charge by about 0.03 fC. The secant
through the two readings had a slope 30 times flatter and stepped 1.27 mV to
352.23 mV without a probe there. The second probe's charge was inside the
tolerance, so the search ended on that point. The closed run then drifted to a
4.9 ps offset with 0.47 fC a cycle of net charge, gave no deterministic jitter and
a model error of 25.4%, although it counted 16 VCO cycles in every reference cycle.

In the CI run of 2026-12-23 (0.15 fF) the same two probes gave slopes 1.4 (tt), 2.7
(ss) and 1.9 times (ff) flatter than the expected one, and steps of -60, +19 and
-87 uV. This is the case of the design review's R45 at 300 MHz at ff, where two
probes read +0.029 and +0.028 fC.

## Cause

The settled charge of a short probe is read to a few hundredths of a fC, which is
what 0.04 mV moves it by. A secant through two such readings has no useful slope.
Why the probes read flatter than the pump's gain, even in CI, was not traced.

## Fix

The secant keeps the measured slope only where it has the expected sign and at
least a quarter of the expected size. Otherwise the step is made on the slope that
Icp, Kvco and beta give, and the bench says so in its log. The rerun of the loop
bench at tt with 0.30 fF is in `doc/wires_run.txt`.
