# Model: the first sample after the phase step

In the fresh-clone CI run of 2026-12-24 (commit b580513, loop bench, schematic) the
model's agreement with the transistor loop was set by the first cycle after the 20 ps
step at every corner. The transistor's first sample read -16.65, -17.90 and -16.90 ps
at tt, ss and ff, and the model's read the whole step, -20.00 ps.

We found the cause in two cut-down copies of the tt closed run, stopped two cycles after
the step, with the pulse, ph0 at the ring and the tap outputs recorded (scratch runs, not
kept). In lock the injection pulse rises 26.7 ps before the gated reference edge, and
ph0 crosses mid-rail 9.7 ps later. That crossing is where the tap buffer switches, so
it is the edge the PFD samples. The part of the pulse ahead of it advances the sampled
edge by about 3.3 ps every cycle. The step moves the pulse 20 ps later against the ring,
so in the step's cycle the pulse rises 7 ps after the ph0 crossing and the advance is
missing. The gated feedback edge came 3.32 ps later than in lock, and at the same time
to 0.02 ps in the copy with the step cycle's pulse removed. The model's PFD read the
ring phase itself, so it could not show this. At ss and ff the pulse leads the sampled
edge by 8.0 and 10.2 ps, and the first sample moved by 2.07 and 3.09 ps.

Three smaller differences showed in the cycles after. A pulse that lies wholly after the
sampled edge pulls about 7.2 ps a cycle at tt, against the model's lock range of
10.46 ps. The transistor pump puts a charge set by the sampled error into each cycle
(-1.535, -0.733 and -0.219 fC in the first three at tt), while the model's pump followed
e with a current of the same mean and put in -1.405, -0.532 and -0.157 fC. And the closed
run goes back to 2 ps steps a quarter period after the step's edge, where the ring runs
0.87 MHz slower.

The model now has each of these. Every new parameter comes from the bench's own
transistor runs. The pump's gain is the only one taken from the closed run, as the
filter's charge in the step's cycle over that cycle's error, against the pump's DC
current.

| Model part | Taken from |
|---|---|
| The PFD samples e less the pull of the pulse's part ahead of the sampled edge | the probe's pulse rise against ph0's mid-rail rise, referred to the injection null |
| That part's share of the pull, which also splits the lock range between an early and a late ring | the probe's first cycle at the longer period, where the sample moves by the period step less that share of beta |
| The pump's gain on the step | the filter's charge in the step's cycle against its error and the pump's DC current |
| The slower ring after the fine span | the shift between the ring runs at 1.25 and 2 ps |

The PFD also holds its sample for the cycle, and the pump puts the cycle's charge into
one slot after the edge. The model's step starts from the model's own equilibrium, so
its response holds the step alone. The agreement (loop bench, schematic, signoff sim
runs of 2026-12-24 on commit f973377) is:

| Corner | Before (CI, b580513) | After |
|---|---|---|
| tt | 16.77 % | 8.34 % |
| ss | 10.48 % | 4.40 % |
| ff | 15.51 % | 7.39 % |

The first sample now differs by 0.42, 0.88 and 0.65 ps. What sets the figure at tt and
ff is the second sample (-6.28 against -7.95 ps at tt, -6.69 against -8.17 ps at ff),
where the model still pulls an early ring a little harder than the transistor does.
