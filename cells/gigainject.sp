* gigainject macro
.subckt gigainject vdd vss ref band4 band3 band2 band1 band0 inj_en preset ring_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_out state3 state2 state1 state0 phase_ok vc_low vc_high vctrl

* bias and control
xbias vdd vss ring_en nbias pbias vmid bias
xpresetb vdd vss preset presetb ctl_inv

* tracking loop
xcp vdd vss up dn presetb vctrl nbias pbias cp
xlpf vss vctrl vmid preset presetb lpf
xpfd vdd vss refg fbg up dn pfd

* ring and injection
xring vdd vss ring_en preset vctrl nbias band0 band1 band2 band3 band4 pulse
+ rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 front0 front1 front2 front3 front4 front5 front6 front7 ring
xinj vdd vss ref inj_en vctrl nbias band0 band1 band2 band3 band4 pulse refc refd injector

* lane buffers
xlanes vdd vss front0 front1 front2 front3 front4 front5 front6 front7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lanes

* tap buffers, reference side
xtapc vdd vss refc tapc phase_buf
xtapd vdd vss refd tapd phase_buf

* tap buffers, ring side
xtap0 vdd vss rph0 tap0 phase_buf
xtap1 vdd vss rph1 tap1 phase_buf
xtap2 vdd vss rph2 tap2 phase_buf
xtap3 vdd vss rph3 tap3 phase_buf
xtap4 vdd vss rph4 tap4 phase_buf
xtap5 vdd vss rph5 tap5 phase_buf
xtap6 vdd vss rph6 tap6 phase_buf
xtap7 vdd vss rph7 tap7 phase_buf

* divider and edge gates
* Every tap buffer drives one flop clock and one edge gate, so the two PFD paths match.
xdiv vdd vss tap0 tap1 ring_en win div_out state0 state1 state2 state3 div16
xgate_ref vdd vss tapc vdd refg edge_gate
xgate_fb vdd vss tap0 win fbg edge_gate
xgate_refd vdd vss tapd vdd refdg edge_gate
xgate_fbd vdd vss tap1 win fbdg edge_gate

* lock detector and window monitor
xlockdet vdd vss refg fbg refdg fbdg phase_ok lockdet
xvmon vdd vss ref vctrl vc_low vc_high vmon

* dummy loads
* The reference taps and tap 1 carry a real flop, like tap 0's divider input,
* so the PFD and lockdet paths match. Taps 2 to 7 only need the ring to see
* equal loads.
xdummy_ff_c vdd vss tapc vss dummy_qc dummy_qbc tspc_dff
xdummy_ff_d vdd vss tapd vss dummy_qd dummy_qbd tspc_dff
xdummy_ff_1 vdd vss tap1 vss dummy_q1 dummy_qb1 tspc_dff
xdummy_load_2 vdd vss tap2 tap_load
xdummy_load_3 vdd vss tap3 tap_load
xdummy_load_4 vdd vss tap4 tap_load
xdummy_load_5 vdd vss tap5 tap_load
xdummy_load_6 vdd vss tap6 tap_load
xdummy_load_7 vdd vss tap7 tap_load
.ends gigainject
