# Tests: comparisons that passed on pytest.approx's absolute floor

pytest.approx passes any value within 1e-12 of the expected one unless `abs` is
given, and most figures in these tests are picoseconds, femtocoulombs or microamps.
The whole suite was run with that floor set to 0 (rel kept at 1e-6 where neither
tolerance is given) on 2026-12-24: four comparisons failed, all in
tests/test_loop.py.

## Cause

Three cases of `test_equilibrium_on_the_linear_model` expected the drift that nulls
the probe's charge as beta times (x_pfd - settled_held), and
`test_equilibrium_nulls_the_released_charge_not_the_held_one` expected the settled
offset at -0.4 ps. On the test's own linear record a longer reference period moves
the settled offset down by the drift over beta, so the drift that brings the offset
onto the PFD null is beta times (settled_held - x_pfd), and a released charge of
-0.04 fC a cycle is made up by an offset 0.4 ps higher. `loop.equilibrium` gives
both; the expected values had the wrong sign, 0.3 to 0.4 ps off, and the floor hid it.

## Fix

The expected values carry the right sign, with a comment on the record's convention.
tests/conftest.py gives pytest.approx no absolute floor, so a comparison near zero
must state its own `abs`, and a test in tests/test_measure.py checks that the floor
is gone. Every other test of the suite passed with the floor at 0.
