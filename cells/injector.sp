* Injection pulse generator with replica timing and the refc/refd dummy stages
.subckt injector vdd vss ref inj_en vctrl nbias b0 b1 b2 b3 b4 pulse refc refd

* local nbias filter
* The ring's footers ripple nbias by about 30 mV at 4 GHz, which would move the replica
* delays with the ring's phase, so the replicas take nbias through a 2 ns RC.
Rnb nbias nbias_f {20k*rfac}
Cnb nbias_f vss {100f*cfac}

* reference input, 16/12 fins for the 56-fin inputs of the first replica stage
Mpi1 refn ref vdd vdd pmos_lvt l=20n nfin=16
Mni1 refn ref vss vss nmos_lvt l=20n nfin=12
Mpi2 refp refn vdd vdd pmos_lvt l=20n nfin=16
Mni2 refp refn vss vss nmos_lvt l=20n nfin=12

* replica line
Xr1 vdd vss refp refn q1 qn1 vctrl nbias_f b0 b1 b2 b3 b4 vss ring_stage
Xr2 vdd vss q1 qn1 q2 qn2 vctrl nbias_f b0 b1 b2 b3 b4 vss ring_stage

* pulse branch
* After the split the two branches are timed against each other, so their stages
* take the ring stage with the stacked footer, whose current matches better.
Xr3 vdd vss q2 qn2 q3 qn3 vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage
Xr4 vdd vss q3 qn3 q4 qn4 vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage
Xr5 vdd vss q4 qn4 q5 qn5 vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage

* reference branch, the same stage as r3 feeding the dummy of ring stage 0
Xc3 vdd vss q2 qn2 c3 cn3 vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage
Xd vdd vss c3 cn3 refc refcn vctrl nbias_f b0 b1 b2 b3 b4 dummy_inj branch_stage
Xe vdd vss refc refcn refd refdn vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage
Xf vdd vss refd refdn f1 fn1 vctrl nbias_f b0 b1 b2 b3 b4 vss branch_stage

* tap input growth on the replica nodes
* The ring's nodes carry a tap buffer each, and its input inverter grew from 4:3 to
* 8:6 fins for mismatch. The replica stages take the same extra gate load, so that
* they keep tracking the ring's stage delay.
Mtp_q1 tl_q1 q1 vdd vdd pmos_lvt l=20n nfin=4
Mtn_q1 tl_q1 q1 vss vss nmos_lvt l=20n nfin=3
Mtp_qn1 tl_qn1 qn1 vdd vdd pmos_lvt l=20n nfin=4
Mtn_qn1 tl_qn1 qn1 vss vss nmos_lvt l=20n nfin=3
Mtp_q2 tl_q2 q2 vdd vdd pmos_lvt l=20n nfin=4
Mtn_q2 tl_q2 q2 vss vss nmos_lvt l=20n nfin=3
Mtp_qn2 tl_qn2 qn2 vdd vdd pmos_lvt l=20n nfin=4
Mtn_qn2 tl_qn2 qn2 vss vss nmos_lvt l=20n nfin=3
Mtp_q3 tl_q3 q3 vdd vdd pmos_lvt l=20n nfin=4
Mtn_q3 tl_q3 q3 vss vss nmos_lvt l=20n nfin=3
Mtp_qn3 tl_qn3 qn3 vdd vdd pmos_lvt l=20n nfin=4
Mtn_qn3 tl_qn3 qn3 vss vss nmos_lvt l=20n nfin=3
Mtp_q4 tl_q4 q4 vdd vdd pmos_lvt l=20n nfin=4
Mtn_q4 tl_q4 q4 vss vss nmos_lvt l=20n nfin=3
Mtp_qn4 tl_qn4 qn4 vdd vdd pmos_lvt l=20n nfin=4
Mtn_qn4 tl_qn4 qn4 vss vss nmos_lvt l=20n nfin=3
Mtp_c3 tl_c3 c3 vdd vdd pmos_lvt l=20n nfin=4
Mtn_c3 tl_c3 c3 vss vss nmos_lvt l=20n nfin=3
Mtp_cn3 tl_cn3 cn3 vdd vdd pmos_lvt l=20n nfin=4
Mtn_cn3 tl_cn3 cn3 vss vss nmos_lvt l=20n nfin=3

* lane front-end inputs on the replica nodes
* Every ring node drives one input of a lane front end, and the replica stages carry
* the same gate load so that refc stays on the pulse centre.
Mfp_q1 fl_q1 q1 vdd vdd pmos_slvt l=40n nfin=28
Mfn_q1 fl_q1 q1 vss vss nmos_slvt l=40n nfin=28
Mfp_qn1 fl_qn1 qn1 vdd vdd pmos_slvt l=40n nfin=28
Mfn_qn1 fl_qn1 qn1 vss vss nmos_slvt l=40n nfin=28
Mfp_q2 fl_q2 q2 vdd vdd pmos_slvt l=40n nfin=28
Mfn_q2 fl_q2 q2 vss vss nmos_slvt l=40n nfin=28
Mfp_qn2 fl_qn2 qn2 vdd vdd pmos_slvt l=40n nfin=28
Mfn_qn2 fl_qn2 qn2 vss vss nmos_slvt l=40n nfin=28
Mfp_q3 fl_q3 q3 vdd vdd pmos_slvt l=40n nfin=28
Mfn_q3 fl_q3 q3 vss vss nmos_slvt l=40n nfin=28
Mfp_qn3 fl_qn3 qn3 vdd vdd pmos_slvt l=40n nfin=28
Mfn_qn3 fl_qn3 qn3 vss vss nmos_slvt l=40n nfin=28
Mfp_q4 fl_q4 q4 vdd vdd pmos_slvt l=40n nfin=28
Mfn_q4 fl_q4 q4 vss vss nmos_slvt l=40n nfin=28
Mfp_qn4 fl_qn4 qn4 vdd vdd pmos_slvt l=40n nfin=28
Mfn_qn4 fl_qn4 qn4 vss vss nmos_slvt l=40n nfin=28
Mfp_c3 fl_c3 c3 vdd vdd pmos_slvt l=40n nfin=28
Mfn_c3 fl_c3 c3 vss vss nmos_slvt l=40n nfin=28
Mfp_cn3 fl_cn3 cn3 vdd vdd pmos_slvt l=40n nfin=28
Mfn_cn3 fl_cn3 cn3 vss vss nmos_slvt l=40n nfin=28

* pulse gate, high from q3 rising to qn4 falling
* The ring's fast rise crosses mid-rail before the differential crossing and its slow fall after it,
* so the gate threshold is set high (28-fin pull-ups against a three-high stack of 16 fins).
* The gate is also the pre-driver of the switch drivers. It is about twice its first size, as are
* the driver inputs, so pulse_n keeps its load against the gate's drive. An inverter pair ahead of
* the drivers put the pulse 7 to 12 ps after refc at ss.
* The stack is SLVT because an LVT stack left the pulse about 0.65 slot wide at ss.
Mpg1 pulse_n q3 vdd vdd pmos_lvt l=20n nfin=28
Mpg2 pulse_n qn4 vdd vdd pmos_lvt l=20n nfin=28
Mpg3 pulse_n inj_en vdd vdd pmos_lvt l=20n nfin=28
Mng1 pulse_n q3 gs1 vss nmos_slvt l=20n nfin=16
Mng2 gs1 qn4 gs2 vss nmos_slvt l=20n nfin=16
Mng3 gs2 inj_en vss vss nmos_slvt l=20n nfin=16

* copy of the pulse gate as the load of c3, so that c3 and q3 switch alike
Mpl1 load_n c3 vdd vdd pmos_lvt l=20n nfin=28
Mpl2 load_n vdd vdd vdd pmos_lvt l=20n nfin=56
Mnl1 load_n c3 gl1 vss nmos_slvt l=20n nfin=16
Mnl2 gl1 vdd gl2 vss nmos_slvt l=20n nfin=16
Mnl3 gl2 vdd vss vss nmos_slvt l=20n nfin=16

* band bank on the gate output
* The gate delay must grow with the ring's bank as half a stage delay does, so pulse_n carries
* its own bank on the same band bits. A 0.4 fF unit left the pulse 3 ps early at band 30 at ff.
* A larger unit narrows the pulse at ss, where the gate is weakest.
Cg0 pulse_n gb0 {0.6f*cfac}
Cg1 pulse_n gb1 {1.2f*cfac}
Cg2 pulse_n gb2 {2.4f*cfac}
Cg3 pulse_n gb3 {4.8f*cfac}
Cg4 pulse_n gb4 {9.6f*cfac}
Msg0 gb0 b0 vss vss nmos_lvt l=20n nfin=2
Msg1 gb1 b1 vss vss nmos_lvt l=20n nfin=2
Msg2 gb2 b2 vss vss nmos_lvt l=20n nfin=4
Msg3 gb3 b3 vss vss nmos_lvt l=20n nfin=8
Msg4 gb4 b4 vss vss nmos_lvt l=20n nfin=16

* switch drivers, one for the ring and one for the dummy, each into a 12-fin switch gate
* SLVT, with the pull-up twice the pull-down, so that the shallow dip of pulse_n at ss still
* turns the driver nearly fully (618 to 631 mV at ss, band 4). Drivers of 8/6 fins peaked at 592 to 607 mV.
Mpd1 pulse pulse_n vdd vdd pmos_slvt l=20n nfin=10
Mnd1 pulse pulse_n vss vss nmos_slvt l=20n nfin=5
Mpd2 dummy_inj pulse_n vdd vdd pmos_slvt l=20n nfin=10
Mnd2 dummy_inj pulse_n vss vss nmos_slvt l=20n nfin=5

* dummy stage loads as on ring stage 0: lane front end with its lane buffers, tap
* buffer, start-up hold devices
Xfront vdd vss refc refcn front_p front_n vctrl nbias_f b0 b1 b2 b3 b4 lane_front
Xlane_p vdd vss front_p front_n lane_p lane_buf
Xlane_n vdd vss front_n front_p lane_n lane_buf
Xtap_n vdd vss refcn tap_n phase_buf
Clane_p lane_p vss {10f*cfac}
Clane_n lane_n vss {10f*cfac}
Xhold_p vdd vdd refc ring_start
Xhold_n vdd vdd refcn ring_start

Cw_nbias_f nbias_f vss {cwire*cfac}
Cw_refn refn vss {cwire*cfac}
Cw_refp refp vss {cwire*cfac}
Cw_pulse_n pulse_n vss {cwire*cfac}
Cw_gs1 gs1 vss {cwire*cfac}
Cw_gs2 gs2 vss {cwire*cfac}
Cw_load_n load_n vss {cwire*cfac}
Cw_gb0 gb0 vss {cwire*cfac}
Cw_gb1 gb1 vss {cwire*cfac}
Cw_gb2 gb2 vss {cwire*cfac}
Cw_gb3 gb3 vss {cwire*cfac}
Cw_gb4 gb4 vss {cwire*cfac}
Cw_gl1 gl1 vss {cwire*cfac}
Cw_gl2 gl2 vss {cwire*cfac}
Cw_pulse pulse vss {cwire*cfac}
Cw_dummy_inj dummy_inj vss {cwire*cfac}
Cw_tl_q1 tl_q1 vss {cwire*cfac}
Cw_tl_qn1 tl_qn1 vss {cwire*cfac}
Cw_tl_q2 tl_q2 vss {cwire*cfac}
Cw_tl_qn2 tl_qn2 vss {cwire*cfac}
Cw_tl_q3 tl_q3 vss {cwire*cfac}
Cw_tl_qn3 tl_qn3 vss {cwire*cfac}
Cw_tl_q4 tl_q4 vss {cwire*cfac}
Cw_tl_qn4 tl_qn4 vss {cwire*cfac}
Cw_tl_c3 tl_c3 vss {cwire*cfac}
Cw_tl_cn3 tl_cn3 vss {cwire*cfac}
Cw_fl_q1 fl_q1 vss {cwire*cfac}
Cw_fl_qn1 fl_qn1 vss {cwire*cfac}
Cw_fl_q2 fl_q2 vss {cwire*cfac}
Cw_fl_qn2 fl_qn2 vss {cwire*cfac}
Cw_fl_q3 fl_q3 vss {cwire*cfac}
Cw_fl_qn3 fl_qn3 vss {cwire*cfac}
Cw_fl_q4 fl_q4 vss {cwire*cfac}
Cw_fl_qn4 fl_qn4 vss {cwire*cfac}
Cw_fl_c3 fl_c3 vss {cwire*cfac}
Cw_fl_cn3 fl_cn3 vss {cwire*cfac}
.ends injector
