* Four-stage ring with start-up hold
.subckt ring vdd vss en preset vctrl nbias b0 b1 b2 b3 b4 pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ front0 front1 front2 front3 front4 front5 front6 front7

* nbias low-pass
Xnbf vss nbias nbias_f preset nbias_filter

* stages, crossed at stage 0
Xs0 vdd vss ph7 ph3 ph0 ph4 vctrl nbias_f b0 b1 b2 b3 b4 pulse ring_stage
Xs1 vdd vss ph0 ph4 ph1 ph5 vctrl nbias_f b0 b1 b2 b3 b4 vss ring_stage
Xs2 vdd vss ph1 ph5 ph2 ph6 vctrl nbias_f b0 b1 b2 b3 b4 vss ring_stage
Xs3 vdd vss ph2 ph6 ph3 ph7 vctrl nbias_f b0 b1 b2 b3 b4 vss ring_stage

* lane front ends, each fed like the stage of its phase
Xf0 vdd vss ph7 ph3 front0 front4 vctrl nbias_f b0 b1 b2 b3 b4 lane_front
Xf1 vdd vss ph0 ph4 front1 front5 vctrl nbias_f b0 b1 b2 b3 b4 lane_front
Xf2 vdd vss ph1 ph5 front2 front6 vctrl nbias_f b0 b1 b2 b3 b4 lane_front
Xf3 vdd vss ph2 ph6 front3 front7 vctrl nbias_f b0 b1 b2 b3 b4 lane_front

* Holding ph3 and ph4 high leaves two edges pending three nodes apart, which is the
* oscillating mode. A differential hold on stage 0 would fight a main pull-up, and a
* single hold settles in the common-mode latch. The other six holds are idle copies
* for equal node loading.
Xh0 vdd vdd ph0 ring_start
Xh1 vdd vdd ph1 ring_start
Xh2 vdd vdd ph2 ring_start
Xh3 vdd en ph3 ring_start
Xh4 vdd en ph4 ring_start
Xh5 vdd vdd ph5 ring_start
Xh6 vdd vdd ph6 ring_start
Xh7 vdd vdd ph7 ring_start
.ends ring
