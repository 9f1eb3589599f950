# Noise bench: a kick on a crossing

In the fresh-clone CI run on ffadd0a the noise bench failed at ss with "the two
kick runs moved more than a quarter period apart".

## Cause

The +1 fC kick at 10.6875 ns landed on a falling crossing of rph0 - rph4 (at
10.6877 ns). It pushed the pair back across for 1.6 ps, so that run had one rise
and one fall more than the -1 fC run, and the pairing of edges between the two runs
failed. Since the lane front ends the ring runs at band 4 at ss, where the kick
times fall differently against the crossings.

## Fix

`differential_edges` drops a rise and a fall that come within 10 ps of each other,
earliest pair first (`without_glitches`, with its test). On the CI run's kick
records the two runs then give 55 edges each, and the impulse sensitivity is read
as before.
