* gigainject behavioural blocks, same names and ports as the cells
* Phase-domain ring, ideal pump and divider, event-driven PFD and gates.
* Used to try the loop bench's sequence before the transistor blocks exist.

.param fcentre=4.0e9 kvco=1.2e9 band_step=0.01 beta=0.4 pulse_width=31.25p
.param icp=100u reset_delay=25p path_delay=20p

* shared digital models
.model bm_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.model bm_dff d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model bm_and d_and(rise_delay=1p fall_delay=1p)
.model bm_inv d_inverter(rise_delay=1p fall_delay=1p)
.model bm_one d_pullup
.model bm_zero d_pulldown

.subckt bias vdd vss en nbias pbias vmid
bmid vmid_ideal vss v={vdd/2}
rmid vmid_ideal vmid 2k
bn nbias vss v=0.3
bp pbias vss v={vdd-0.3}
.ends bias

.subckt ctl_inv vdd vss in out
bout out vss v={vdd}/(1+exp((v(in)-{vdd/2})*60))
.ends ctl_inv

* ideal pump, off while en is low
.subckt cp vdd vss up dn en out nbias pbias
bpump vss out i={icp}*(v(up)-v(dn))/{vdd}*(v(en)>{vdd/2} ? 1 : 0)
.ends cp

.subckt lpf vss vctrl vmid preset presetb
r1 vctrl n1 {4.2k*rfac}
c1 n1 vss {30p*cfac}
c2 vctrl vss {2.5p*cfac}
spreset vctrl vmid preset vss bm_switch
.model bm_switch sw vt={vdd/2} vh=0.01 ron=200 roff=1e12
.ends lpf

.subckt pfd vdd vss ref fb up dn
aref [ref fb] [dref dfb] bm_adc
aone one bm_one
azero zero bm_zero
aup one dref zero rst qup nup bm_dff
adn one dfb zero rst qdn ndn bm_dff
areset [qup qdn] rst bm_reset
.model bm_reset d_and(rise_delay={reset_delay} fall_delay=1p)
aout [qup qdn] [up dn] bm_dac
.ends pfd

* The phase theta = fcentre*time + phi is in VCO cycles. Only the small excess phase
* phi is a node, so that the solver's tolerances act on picoseconds, not on cycles.
* The integrator is off at the operating point, which would otherwise put phi at I*R.
* The pull is linear in the offset from the nearest half cycle, because the switch
* shorts the stage whichever way it is crossing.
.subckt ring vdd vss en vctrl nbias b0 b1 b2 b3 b4 pulse ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
bcode code vss v=(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/{vdd}
cphi phi vss 1
rphi phi vss 1e12
bphi vss phi i=(time > 0 ? 1 : 0)*(({fcentre}*(1-{band_step}*(v(code)-16))+{kvco}*(v(vctrl)-{vdd/2})-{fcentre})
+ - (v(pulse)/{vdd})*(-ln(1-{beta})/{pulse_width})*(v(theta)-0.5*floor(2*v(theta)+0.5)))
btheta theta vss v={fcentre}*time+v(phi)
bph0 ph0 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-0/8))))
bph1 ph1 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-1/8))))
bph2 ph2 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-2/8))))
bph3 ph3 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-3/8))))
bph4 ph4 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-4/8))))
bph5 ph5 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-5/8))))
bph6 ph6 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-6/8))))
bph7 ph7 vss v={vdd/2}*(1+tanh(4*sin(2*pi*({fcentre}*time+v(phi)-7/8))))
.ends ring

* pulse of one eighth of a period, centred path_delay + pulse_width/2 after ref
.subckt injector vdd vss ref inj_en vctrl nbias b0 b1 b2 b3 b4 pulse refc refd
ain [ref inj_en] [dref den] bm_adc
astart dref dstart bm_start
.model bm_start d_buffer(rise_delay={path_delay} fall_delay={path_delay})
aend dref dend bm_end
.model bm_end d_inverter(rise_delay={path_delay+pulse_width} fall_delay={path_delay+pulse_width})
agate [dstart dend den] dpulse bm_and
acentre dref dcentre bm_centre
.model bm_centre d_buffer(rise_delay={path_delay+pulse_width/2} fall_delay={path_delay+pulse_width/2})
alate dref dlate bm_late
.model bm_late d_buffer(rise_delay={path_delay+pulse_width*1.5} fall_delay={path_delay+pulse_width*1.5})
aout [dpulse dcentre dlate] [pulse refc refd] bm_dac
.ends injector

.subckt phase_buf vdd vss in out
bout out vss v={vdd}/(1+exp(-(v(in)-{vdd/2})*60))
.ends phase_buf

* divide by 16; win opens on the falling edge in state 15 and closes one cycle later
.subckt div16 vdd vss clk en win out state0 state1 state2 state3
ain [clk] [dclk] bm_adc
aclkb dclk dclkb bm_inv
aone one bm_one
azero zero bm_zero
a0 d0 dclk zero zero q0 d0 bm_dff
a1 d1 q0b zero zero q1 d1 bm_dff
a2 d2 q1b zero zero q2 d2 bm_dff
a3 d3 q2b zero zero q3 d3 bm_dff
ai0 q0 q0b bm_inv
ai1 q1 q1b bm_inv
ai2 q2 q2b bm_inv
alast [q0 q1 q2 q3] last bm_and
awin last dclkb zero zero dwin nwin bm_dff
aout [dwin q3 q0 q1 q2 q3] [win out state0 state1 state2 state3] bm_dac
.ends div16

.subckt edge_gate vdd vss in en out
bout out vss v={vdd}/(1+exp(-(v(in)-{vdd/2})*60))/(1+exp(-(v(en)-{vdd/2})*60))
.ends edge_gate

.subckt tspc_dff vdd vss clk d q qb
cload clk vss 0.2f
rq q vss 1meg
rqb qb vss 1meg
.ends tspc_dff

.subckt lockdet vdd vss ref fb refd fbd phase_ok
ain [ref fb refd fbd] [dref dfb drefd dfbd] bm_adc
azero zero bm_zero
aa dfb drefd zero zero qa na bm_dff
ab dref dfbd zero zero qb nb bm_dff
aok [qa qb] ok bm_and
aout [ok] [phase_ok] bm_dac
.ends lockdet

.subckt vmon vdd vss clk vctrl vc_low vc_high
blow vc_low vss v={vdd}/(1+exp((v(vctrl)-{0.4*vdd})*2000))
bhigh vc_high vss v={vdd}/(1+exp(-(v(vctrl)-{0.6*vdd})*2000))
.ends vmon

.subckt tap_load vdd vss in
cload in vss 0.5f
.ends tap_load
