# Loop bench at 300 MHz: the model's trace did not read

`make loop-ends` of 2026-12-24 on commit a18858b stopped all three loop runs at
300 MHz (tt, ss and ff) at their last step, after the transistor runs had finished,
with "model/settle.txt: time does not increase". The runs at 200 MHz and the CI runs
at 250 MHz read theirs.

## Cause

The model's settling run turns injection on at 2 us with a PWL corner. At 300 MHz
that corner falls on the run's step grid (19,200 steps of 104.17 ps), and the solver
took 23 steps of about 1e-19 s there. wrdata prints nine significant digits by
default, so those times came out as one (2.00000000e-06) and the reader refused the
trace. The generator of `doc/loop_ends.txt` then stopped too, on signoff sim's line
for a failed bench, where it expected figures.

## Fix

`model/loop_model.py` sets `numdgt=15` before its wrdata; the same deck then gave
87,013 rows, all in order, the shortest step 1.6e-19 s. A test runs the model through
that corner at 300 MHz and fails with nine digits. `benches/loop_ends.py` lists a
failed bench as a run without figures, with its output, as the Makefile says it
collects failures too. The three loop runs at 300 MHz were made again on f16ab57.
