# Loop and pfd benches over their time-outs on a shared machine

The first fresh-clone CI run of 2026-12-23 shared the machine with `make wires`
(at nice 19) and, for its last half hour, with a pfd bench run at ff. Load stood at
12 to 20 on 8 cores. The loop bench's transistor part took 39.9 (tt) and 40.1
minutes (ff), against 27 to 30 minutes in the CI runs of 2026-12-22, and at ss it
did not finish inside its 45-minute time-out, after its first probe and its closed
run had each needed a second try at the operating point. The pfd bench, which now
measures three bands with five injector decks and a PFD deck each, reached its
last band's PFD deck at tt when its 20-minute time-out ended it, and likewise at ss.

Niceness does not protect a run here, because the nice processes still share the
cores' caches and memory bandwidth with it. The whole of CI must run alone, and
the time-outs were raised to 60 minutes for the loop bench and 30 for the pfd
bench, so that a slower machine does not end a run that would pass. The figures
of the second CI run, which shared the machine only with one window bench run at ff in its first ten minutes, are recorded in the README and in
`signoff/pending` (`loop_time`, `ci_budget`).

## pfd_mc at ff, 2026-12-26

The fresh-clone CI run on 7b0ae8e, alone on the machine but with every bench of the
spec group running at once (load 10 to 11 on 8 cores for most of the run), stopped
pfd_mc at ff at its 25-minute time-out while it ran its last seed. Twenty-eight of
its decks had collapsed at the 2 ps cap and run again at 1 ps. The run before, on
b6971c8, took 21.5 minutes there. Cause: a time-out with under a fifth of room over
the bench's time under CI's own load. Fix: 40 minutes; the next run, on 3c29824,
took 18.7 minutes at ff and ended SIGNOFF PASS.

