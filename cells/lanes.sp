* Lane buffers of the eight phases
.subckt lanes vdd vss rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* lane k reads rph_k against rph_k+4, so every node carries two buffer inputs
xlane0 vdd vss rph0 rph4 ph0 lane_buf
xlane1 vdd vss rph1 rph5 ph1 lane_buf
xlane2 vdd vss rph2 rph6 ph2 lane_buf
xlane3 vdd vss rph3 rph7 ph3 lane_buf
xlane4 vdd vss rph4 rph0 ph4 lane_buf
xlane5 vdd vss rph5 rph1 ph5 lane_buf
xlane6 vdd vss rph6 rph2 ph6 lane_buf
xlane7 vdd vss rph7 rph3 ph7 lane_buf
.ends lanes
