# The pump's start-up lands in the loop probes

The first equilibrium probe on the transistor macro (band 11, vctrl held at
367.691 mV, reference first edge at 1.25 ns, 7 reference cycles, 2 ps steps)
measured +525 fC a cycle of net pump charge, while the ring itself was locked to
the injection with the feedback edge a steady 49 ps ahead. Integrating the held
source's current over each nanosecond shows a smooth burst of 100 to 200 uA into
vctrl from 7 to 21 ns, then a few fC of down charge a cycle as expected.

The same deck with vctrl held 0.2 uV lower (367.6910 against 367.6912 mV) shows
no burst: -16, -8, -2, -4 and -5 fC in successive cycles. Each of the two decks
gave its own answer again when rerun, so ngspice is repeatable here and the
circuit's start-up is what flips.

A rerun of the burst deck with the pump's nodes saved shows the cause. The bias
block starts with ring_en at 20 ps and nbias reaches its 327 mV only after about
8 ns. The pump's regulation then settles much later: pgate starts near the
supply and falls to 0.37 V by 14 ns, rep falls from 0.69 V to the held vctrl by
about 20 ns, and the reference branch's node vref stays near 0 V until 10 ns and
reaches vctrl at 14 ns. While rep sits above vctrl the pump's output moves
charge into the held node, which is the burst. The PFD's up and dn pulses are
the same in both runs.

So a probe's charge average over cycles 4 to 6 of a 7-cycle run can land on the
settling pump. The bias and the pump must have settled before the first cycle
that counts: the probes and the closed run need about 25 ns after ring_en
before the reference starts, or the bias enabled ahead of the ring. Power-up of
the pump's two regulation loops (up to 20 ns here) is also a case for the
controller's start-up sequence.

## Fixed

Every macro run of the loop bench now starts from an operating point with
`ring_en` high, so the bias and both regulation loops of the pump are settled at
time zero and no reference edge meets a settling pump. ph3 and ph4 are set for
the operating point by `.ic`, as the start-up hold would leave them, and the ring
starts on release. The controller's own start-up wait is still needed in the
product and belongs to its sequence.
