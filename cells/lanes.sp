* Lane buffers of the eight phases
.subckt lanes vdd vss front0 front1 front2 front3 front4 front5 front6 front7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* lane k reads front_k against front_k+4, so every front-end output carries two buffer inputs
xlane0 vdd vss front0 front4 ph0 lane_buf
xlane1 vdd vss front1 front5 ph1 lane_buf
xlane2 vdd vss front2 front6 ph2 lane_buf
xlane3 vdd vss front3 front7 ph3 lane_buf
xlane4 vdd vss front4 front0 ph4 lane_buf
xlane5 vdd vss front5 front1 ph5 lane_buf
xlane6 vdd vss front6 front2 ph6 lane_buf
xlane7 vdd vss front7 front3 ph7 lane_buf
.ends lanes
