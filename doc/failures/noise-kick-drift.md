# Noise bench: kick runs that drifted apart

The noise bench reads the ring's impulse sensitivity from two transients on the free-running ring, one with charge kicks of +q on rph0 and one with -q, and takes each kick's phase step from the change in the time shift between the two runs. The first version kicked with one sign all along each run. The ISF has a nonzero mean (about -3e12 rad/C at tt), so the shift between the runs grew by a few picoseconds a kick and reached about 30 ps after 32 kicks of 2 fC. Two things then went wrong. Pairing each edge with the nearest edge of the other run jumped to the neighbouring differential crossing, which is only T/8 (31 ps) away, and gave one step of -30 ps. The kicks of the two runs also landed up to 15 ps apart in the cycle, which on the steep flanks of the ISF changed the result by 10 to 40% between 1 and 2 fC.

The kicks now alternate in sign along each run, so the runs stay within one step (at most about 2 ps at 1 fC) of each other, and the edges are paired list by list with a check that no pair is more than a quarter period apart. With that, 1 and 2 fC gave the same ISF within 3% point by point at tt.

At ss the first run of the fixed bench failed its own settling check, with one gap's shift spreading by 5.8% of the largest step. The last edge before a kick in one run fell just after the kick in the other run. Each gap now ends T/16 before the next kick, and the spread is under 0.1% at tt and ss.
