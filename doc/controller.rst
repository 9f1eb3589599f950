Controller
==========

The controller starts the macro, calibrates its band, enables injection and
watches the lock. It is synthesisable SystemVerilog in ``rtl/``, clocked by the
reference, with one module a file:

======================== =====================================================
File                     Contents
======================== =====================================================
``gigainject_ctrl.sv``   top level and the synchronisers of the macro's flags
``ctrl_sequencer.sv``    start-up, calibration, injection and restart sequence
``ctrl_band_search.sv``  binary band search and neighbour check
``ctrl_vco_counter.sv``  VCO-cycle counter and count windows
``ctrl_lock_monitor.sv`` phase qualification, running count difference
``ctrl_registers.sv``    APB registers
``ctrl_sync.sv``         two-flop synchroniser
======================== =====================================================

Start-up and calibration
------------------------

After reset the controller raises ``ring_en`` with ``preset`` asserted and
``inj_en`` low. It holds that for 64 reference cycles (256 ns at 250 MHz, 213 ns
at 300 MHz), because nothing should be counted before the bias has settled. It
then searches the band with ``preset`` holding vctrl at vmid, releases ``preset``
with injection still off, and lets the tracking loop acquire for the settle time
(100 reference cycles unless programmed, which is 0.4 us at 250 MHz).

The wait is set by the ring's nbias filter (10 kohm into 5 pF). ``preset`` shorts
its resistor, so the cap charges through the bias's own output resistance, and
the pump's regulation loops, which need about 20 ns, are not the limit. The
model bench runs this start-up on transistors at every corner (bias, pump,
injector and the held ring, ``preset`` high). The filtered nbias comes within
65 uV of its final value 123 ns after ``ring_en`` at tt, 173 ns at ss (R and C
20% high) and 83 ns at ff. At the ring's 11 to 12 GHz/V of nbias, 65 uV is a
tenth of a count of the band search. The project row ``nbias_wait`` holds this
time inside the wait at 300 MHz. The resistor stays shorted through the band
search, and the filter takes over when ``preset`` is released. The switch's
charge then moves the filtered nbias by 1.7 uV at ss (the same start-up run with
``preset`` released after 900 ns).

At the end of the settle time we read vmon. If ``vc_high`` is set, vctrl sits high
because the ring was too slow at vmid, so the band steps one code down (faster).
``vc_low`` steps it one code up. The loop then acquires again for another settle
time. The step is taken at most once. A second flag, or a step that would leave
codes 0 to 31, raises ``cal_failed``, and the controller stays there with
injection off until it is restarted. With vmon quiet, injection waits until
``phase_ok`` has been high for 16 consecutive reference cycles, and ``locked``
follows the first clean count window after ``inj_en``.

The sequencer's state can be read in STATUS:

===== ========= ========================================================
Code  State     Meaning
===== ========= ========================================================
0     OFF       in reset, or the first cycle after it
1     STARTUP   ring on, preset on, 64 cycles of settling
2     SEARCH    band search, preset on
3     ACQUIRE   preset off, injection off, settle time and vmon check
4     PHASE     waiting for 16 cycles of ``phase_ok``
5     INJECT    injection on, first count window running
6     LOCKED    locked
7     HOLD      lock lost with HOLD set, waiting for a restart
8     FAILED    calibration failed, injection off
9     RESTART   ``inj_en`` has dropped, ``preset`` returns next cycle
10    STEP      band step in lock, injection off, settle time and vmon check
===== ========= ========================================================

Counting VCO cycles
-------------------

The VCO position is 16 times the number of ``div_out`` rises plus the divider
state. The ``div_out`` rises are counted by a 12-bit Gray counter in their own
domain, and the count and the state reach the reference domain through a
two-flop synchroniser.

The divider is a ripple counter, so a sample can catch low bits that have already
cleared under a carry that has not yet arrived. On the way from 0111 to 1000 the
state passes 0110, 0100 and 0000, so a plain sample can read up to 15 cycles low
at the wrap. We avoid this by choosing, for each sample, bits that cannot be
moving. While bit 1 reads high, bits 3:2 and the ``div_out`` count are read
directly, because they only move after bit 1 falls. While bit 1 reads low, we use
copies of them taken at the bit 0 rise from 2 to 3 (mod 4), advanced by one
quarter. Those copies only move while bit 1 is high, when they are not used. The
one step left is from bit 0 to bit 1, so a reading lies between the VCO edges
counted and two fewer.

A reference edge that sits on a bit 1 transition makes readings alternate
between exact and two low, which on its own would put two cycles of noise on a
single window. So each window boundary is the sum of the last 16 readings of its
window, and a count is the difference of two such sums. Counts carry four
fractional bits, and one count is 1/(16 M) of the frequency, M being the window
length in reference cycles.

The scheme sets these requirements on the implementation flow:

- ``div_out`` and ``div_state[0]`` are clocks. The band search can visit codes
  far from the target, so they must be timed at a sixteenth and a half of the
  highest frequency the ring reaches at vmid.
- The 30 bits that cross into the reference domain must arrive at the first
  synchroniser stage with less skew than one divider stage delay (bit 0 to
  bit 1), because the choice of bits above relies on the divider's own ripple
  order.
- ``phase_ok``, ``vc_low`` and ``vc_high`` move tens of picoseconds after the
  reference edge, inside the clock tree's insertion delay, so they are
  synchronised like the other inputs.

Band search
-----------

With M = 32 the target is 512 counts, and a band step of 2 to 5% is 10 to 25
counts. The binary search sets the code bits from the top and keeps a bit while
the count is above the target, since a higher code is slower. It ends with a
code r whose count is above the target and r + 1 at or below it. The one of the
two that was not measured last is then measured, and the code nearer the target
is kept (r on a tie). A count that reads one off near the target can send the
binary search one code the wrong way, and the neighbour check brings it back, so
the chosen band lies within half a step plus a count of the target.

Each of the six windows costs 4 cycles for the band to take effect, 16 cycles for
the first boundary and M cycles. The search therefore takes about 320 reference
cycles at M = 32, which is 1.3 us at 250 MHz against 1.15 us in the plan's
cold-start table. In the stand-in cases below the whole cold start takes 2.2 us
at 250 MHz.

Lock and loss of lock
---------------------

Once ``inj_en`` is high, count windows run back to back. Each adds its count
minus 16 M to a running difference, so a count that reads off in one window is
paid back in the next. Lock is lost when the running difference reaches two VCO
cycles either way, or when ``phase_ok`` falls in any cycle with injection on.

Temperature and supply move the ring after calibration, and the tracking loop
follows by moving vctrl. When ``vc_low`` or ``vc_high`` holds for 16 consecutive
cycles while locked, vctrl has left vmon's window and the band is moved by one
code in lock. The controller drops ``inj_en`` and ``locked``, and a cycle later
moves the band the same way as in calibration (``vc_high`` gives the next lower,
faster code). ``preset`` stays low, so the tracking loop pulls vctrl back towards
the middle of the new band for the settle time. If vmon is then quiet, the
controller goes through the phase check and INJECT to LOCKED as after
calibration, with no preset and no search. A shorter flag is ignored. Each step
sets the sticky STEP bit and adds one to STEP_COUNT.

The outage of a step is the settle time, the wait for ``phase_ok`` and one
count window. In the stand-in case below it is 152 reference cycles (0.61 us at
250 MHz) with the default settle time. Software that must tell a step from a
restart reads STEP and LOSS.

A step that leaves vmon flagged at the end of the settle time, or one that would
leave codes 0 to 31, is not tried again. It counts as a loss of lock and the
controller restarts as below. With HOLD set, a drift stops in state 7 like any
other loss, and the band is not moved.

A loss (``loss_event`` inside the controller) sets the sticky LOSS bit, and a
band step alone never does. Unless HOLD is set, the controller then drops
``inj_en``, raises ``preset`` one reference cycle later and starts again from the
64-cycle wait and a new search. With HOLD set it stays in state 7, injection
left as it was, until software writes RESTART. INJ_OFF drops ``inj_en`` and
``locked`` without reporting a loss, and the controller waits in the phase check
until INJ_OFF is cleared. The controller waits in the phase check for as long as
``phase_ok`` does not qualify, and only a restart takes it out.

Ports
-----

============== ========= ====================================================
Port           Direction Description
============== ========= ====================================================
``clk``        in        reference clock, 200 to 300 MHz
``rst_n``      in        reset, asserted asynchronously, released synchronously
``div_out``    in        divider output, VCO / 16, asynchronous to ``clk``
``div_state``  in        divider state [3:0], VCO cycles since ``div_out`` rose
``phase_ok``   in        lockdet: UP and DN both low at refc + T/8
``vc_low``     in        vmon: vctrl below 0.38 VDD
``vc_high``    in        vmon: vctrl above 0.60 VDD
``ring_en``    out       bias and ring enable
``preset``     out       holds the filter at vmid
``inj_en``     out       injection enable
``band``       out       bank code [4:0], a higher code is a lower frequency
``locked``     out       lock by count and phase
``cal_failed`` out       calibration failed
``psel``       in        APB select
``penable``    in        APB enable
``pwrite``     in        APB write
``paddr``      in        APB byte address [7:0]
``pwdata``     in        APB write data [31:0]
``prdata``     out       APB read data [31:0]
``pready``     out       always high, zero wait states
``pslverr``    out       high in the access phase of an unmapped address
============== ========= ====================================================

Registers
---------

Registers are 32 bits wide at byte offsets. Any other offset, including a
misaligned one, answers with ``pslverr`` and reads zero. Unlisted bits read zero
and ignore writes.

====== ======== ======= ====== ======= ============================================
Offset Register Bits    Access Reset   Field
====== ======== ======= ====== ======= ============================================
0x00   CONTROL  0       RW     0       OVERRIDE: skip the search and use OVERRIDE_BAND
0x00   CONTROL  1       RW     0       INJ_OFF: injection forced off
0x00   CONTROL  2       RW     0       HOLD: no restart on a loss of lock
0x00   CONTROL  3       W      0       RESTART: write 1 to restart, reads 0
0x00   CONTROL  12:8    RW     16      OVERRIDE_BAND
0x04   WINDOW   6:0     RW     32      M, search and lock window in reference
                                       cycles, clamped to 32 to 64 on write
0x04   WINDOW   27:16   RW     100     SETTLE, acquisition time in reference cycles
0x08   STATUS   3:0     R      0       STATE, as in the table above
0x08   STATUS   12:8    R      16      BAND, the code on ``band``
0x08   STATUS   16      R      0       LOCKED
0x08   STATUS   17      R/W1C  0       LOSS, sticky loss of lock, write 1 to clear
0x08   STATUS   18      R      0       CAL_FAILED
0x08   STATUS   19      R/W1C  0       STEP, sticky band step in lock, write 1 to
                                       clear it and STEP_COUNT
0x08   STATUS   23:20   R      0       STEP_COUNT, band steps in lock, saturates
                                       at 15
0x0C   COUNT    15:0    R      0       last window's VCO cycles, four fractional bits
0x0C   COUNT    27:16   R      0       running difference, signed, in 1/16 cycle
====== ======== ======= ====== ======= ============================================

With override, vmon can still fail the calibration, but the band is never
stepped. A loss set in the same cycle as a write of 1 to LOSS wins, and so
does a step against a write of 1 to STEP, which leaves STEP_COUNT at 1.

Verification
------------

The logic bench (``benches/logic.py``, signoff bench ``logic`` with no corners)
compiles the RTL with Icarus (``-g2012``) and prints two figures:

- ``unknown_outputs`` counts output bits that were X or Z at any clock edge from
  the first reset on (``tb/reset_tb.sv``). The test drives every input, holds
  reset for five cycles, runs 20,000 cycles of random but legal inputs with a
  fixed seed (flags that hold for hundreds of cycles, random APB transfers to
  mapped and unmapped addresses, a VCO stand-in whose period changes) and resets
  once more between edges. It reaches every state of the sequencer but
  LOCKED and STEP, which the cases below reach.
- ``failures`` counts the cases of ``tb/logic_tb.sv`` that fail. Each runs alone
  and checks its own outcome, and three rules are checked in every case: inj_en
  never rises before 16 cycles of ``phase_ok``, ``preset`` never rises in the
  cycle after ``inj_en`` was high, and ``preset``, ``inj_en``, the band and the
  sequence hold still for 64 cycles after ``ring_en``.

The cases drive a behavioural VCO and ripple divider (``tb/vco_standin.sv``,
8 ps to bit 0 and 12 ps a stage after it). Its band law puts the target at a
chosen place among the codes, at 1.9% a code, and after preset is released it
gives vmon flags at 0.8 of a code from the target and runs exactly at 16 times
the reference once the stand-in loop has acquired (30 cycles). A search case
passes when the chosen band's distance from the target is within two counts of
the nearest band's.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected outcome
   * - ``startup_hold``
     - 64 cycles with preset on and nothing moving
   * - ``search_centre_200``, ``_250``, ``_300``
     - target at a band's centre: that band, and lock within 3 us
   * - ``search_half_step_above_250``, ``search_half_step_below_250``, ``search_half_step_above_200``, ``search_half_step_below_300``
     - target half a step from a centre: either neighbour, and lock within 3 us
   * - ``search_boundary_15_16_200``, ``_250``, ``_300``
     - target between codes 01111 and 10000, at 0.5, 0.3 and 0.7 of a step
   * - ``search_window_64``
     - a search with M = 64
   * - ``out_of_range_fast``, ``out_of_range_slow``
     - target two codes beyond band 0 or 31: ``cal_failed``, and injection never on
   * - ``vmon_step``
     - vmon flags after the search: one step the right way, then lock
   * - ``vmon_fail``
     - still flagged after the step: ``cal_failed``
   * - ``count_ripple``
     - about 110 windows at random periods and phases, with the synchroniser inputs randomised: each count within two cycles of exact
   * - ``sync_coincident_div_out``
     - exact frequency, ``div_out`` rising on the clock edge, and the first synchroniser stage random wherever its input moves: no loss of lock in 200 windows
   * - ``sync_coincident_bit1_rise``, ``_bit1_fall``, ``_copy``
     - the same with bit 1 rising, bit 1 falling at the wrap, or the copies moving on the clock edge
   * - ``inj_after_phase_ok``
     - runs of 15 cycles of ``phase_ok``: no injection, then injection after 16
   * - ``restart_order``
     - restart by register and by loss of lock: ``inj_en`` falls a cycle before ``preset`` rises
   * - ``loss_on_two_fast``, ``loss_on_two_slow``
     - a slip of 2 VCO cycles either way: loss of lock
   * - ``no_loss_on_one_fast``, ``no_loss_on_one_slow``
     - a slip of 1: lock kept, and the difference reads +1 or -1
   * - ``loss_on_phase_ok``
     - one cycle of ``phase_ok`` low: loss of lock
   * - ``hold_on_loss``
     - HOLD: no restart, LOSS set, then cleared by writing 1
   * - ``vmon_drift_while_locked``
     - an 8-cycle vmon flag is ignored. The stand-in then drifts by a code:
       one band step the right way, relock within 216 cycles with no preset,
       search or loss, and STEP and STEP_COUNT read 1
   * - ``vmon_drift_step_no_help``
     - the flag stays up through the step's settle time: a loss of lock and a
       restart, with STEP and LOSS both set
   * - ``vmon_drift_at_band_0``
     - a drift that asks for a band faster than code 0: a restart and no step
   * - ``vmon_drift_held``
     - a drift with HOLD set: state 7, LOSS set, the band not moved
   * - ``band_step_count``
     - 17 steps back and forth: STEP_COUNT reads 15, a write to LOSS leaves it,
       and a write of 1 to STEP clears both
   * - ``injection_force_off``
     - INJ_OFF drops injection without a loss of lock
   * - ``band_override``
     - OVERRIDE: no search, and the given band locks
   * - ``registers``
     - reset values, read back, clamping, and ``pslverr`` at 0x10, 0x02 and 0xFC

In the last run every case passed and ``unknown_outputs`` was 0. Each case was
also run on throwaway copies of the RTL with one deliberate slip each (vmon step
sign, loss threshold of 3, phase qualification of 14 cycles, ``preset`` and
``inj_en`` in the same cycle, no copy path, no neighbour check, a start-up wait
of 8 or 15 cycles, no wrap correction, LOSS never set, no restart on a vmon
drift, no ``pslverr``), and each slip failed at least one case. The band step
was checked the same way on the five drift and step cases, with Icarus run
directly on each copy. The slips were the step's sign, no vmon check after the
settle time, ``inj_en`` left on through the step, no stop at code 0, a step
with HOLD set, STEP never set, and a STEP_COUNT that wraps. Each failed at
least one of the five.

The signoff bench ``logic_cases`` runs the reset test and these cases alone
(``benches/logic.py --cases-only``), in a few seconds, and its row
``logic_cases`` holds their failures at zero. The planted logic fault is aimed
at that row, so it is caught without the model fit of the closed-loop cases.

Verilator's ``--lint-only -Wall`` reports nothing but the unused bits of
``pwdata``, which are waived in the source, and Yosys reads and elaborates the
design (``read_slang``, ``proc``, ``check -assert``) with no problem.

Closed-loop cases on the fitted model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same bench then closes the controller's loops around the model of
``model/`` through d_cosim. It fits the model at tt inside the bench, in the
model bench's own short transistor runs (the pump's DC sweep, the preset
switches, the free-running ring at vmid for the bands the searches visit plus
three vctrl points on the fit bands, and the injector at the band picked for
250 MHz), with the filter's R, C1 and C2 read from the netlist. Every case uses
the beta, lock range and injection null fitted at that band. A case counts one
failure for each of its expected outcomes that is missed, and every case also
checks that each rise of ``inj_en`` follows 16 reference cycles of ``phase_ok``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected outcome
   * - ``loop_cold_start_200``, ``_250``, ``_300``
     - cold start at 3.2, 4.0 and 4.8 GHz: lock held for 250 cycles to the
       end, the target inside the chosen band's reach with vctrl in vmon's
       window, ``cal_failed`` low
   * - ``loop_half_step_above_B``, ``loop_half_step_below_B``
     - target half a step above or below the vmid frequency of band B, the
       band picked at 250 MHz: lock on B or the neighbour on that side
   * - ``loop_boundary_15_16``
     - target midway between codes 01111 and 10000: lock on one of them
   * - ``loop_out_of_range_fast``, ``loop_out_of_range_slow``
     - target 5% beyond band 0 or band 31 anywhere between the rails:
       ``cal_failed`` high at the end, ``locked`` and ``inj_en`` never high
   * - ``loop_reference_hit``
     - locked at 250 MHz, then every reference edge 70 ps later from cycle
       750: lock lost, relock held to the end, ``cal_failed`` low

In the run of this bench at tt on 2026-12-22 (``signoff sim`` of bench
``logic``), every closed-loop case passed: the fit took 2.9 minutes and the
nine cases 1.8 minutes. The cold starts locked at 2.49, 2.08 and 1.72 us on
bands 16, 11 and 7; after the reference hit ``locked`` fell 17 ns later and
the controller restarted and relocked on band 11 at 5.05 us. The reference hit
is a step of -70 ps in the model's phase integrator, which is what a later
reference edge is on its time axis.

More cases run outside CI (``make logic-outside``, which writes
``doc/logic_outside_tt.txt`` and ``doc/logic_outside_ss.txt``). At tt the
model is fitted at the corner's own temperature and supply for the first case,
and at each corner it is fitted again at -40 C with 0.735 V and at 125 C with
0.665 V for the ramps:

- ``loop_half_period_hit`` (tt only) moves the reference by half a VCO period
  while locked, so injection is on at the second lock point. ``phase_ok``
  fails, ``locked`` falls 17 ns after the hit, and the controller restarts and
  relocks at the injection null.
- ``loop_ramp_cold_to_hot`` calibrates with the cold fit and then ramps the
  ring's band periods, the supply and the pump to the hot fit over 100 us,
  and holds there for 10 us. The shape against vctrl, beta, lock range and
  the injection null stay at the first fit. ``loop_ramp_hot_to_cold`` does the
  same the other way. Each must end locked at the null with ``cal_failed``
  low, with no ``preset`` rise and no search after the first lock, and the
  file lists every band step with its time out of lock.

In the run of 2026-12-23 at tt (commit 53d2809, vmon's window at 0.38 to 0.60
VDD), the cold-to-hot ramp stepped the band twice,
from 11 to 10 at 53.1 us and from 10 to 9 at 85.8 us, and was out of lock for
668 and 676 ns. The hot-to-cold ramp stepped from 9 to 10 at 66.3 us and from
10 to 11 at 106.8 us, out of lock for 660 and 644 ns. Neither raised
``preset`` or searched again after the first lock, and both ended at the
null. Before the change the same ramp lost lock for about 2 us each time,
because the controller searched the band again (see the note on the restart
on a vmon drift in ``doc/failures``). The second step of the hot-to-cold ramp
came 2.8 us after the ramp ended, while vctrl settled onto vmon's low
threshold, which is why the ramp is now held for 10 us rather than 4 us.

At ss the cold fit gave beta 0.620 at band 6 and the hot fit 0.387 at band 5.
In the same run each ramp stepped the band once. The cold-to-hot ramp
went from 6 to 5 at 75.8 us and the hot-to-cold ramp from 5 to 6 at 59.7 us,
out of lock for 936 and 944 ns. Both ended locked at the null with no
``preset`` rise and no search after the first lock. The cold fit had stopped
earlier in the pfd bench's injector probe, whose last injected crossing was
paired with the wrong free crossing (see the note on the end of the free
record in ``doc/failures``).

Implementation flow
-------------------

The controller goes through the kit's stock OpenROAD flow with
``flow/run.sh``, which runs the flow's make on ``flow/config.mk`` in a fresh
work folder (``build/flow`` for ``make flow``, the run folder under signoff).
Synthesis uses the slow Liberty, and repair and timing use both the slow and
the fast corner. The flow runs on one thread. The detailed router takes the
pin access points that the global route step has stored (``-no_pin_access``
with the flow's other default arguments) instead of searching again, and the
clock skew reports are off, which saves about 2 of 18 CPU-minutes and leaves
the routed design as it was. Cells are RVT, and repair may
swap in LVT and SLVT cells, which it needs for the copies' enable (see the
note on the copy enable in ``doc/failures``). The die is 30 by 30 um with the
core 1.08 um in from each edge, so the cells fill about 43% of the core.

The constraints (``flow/gigainject_ctrl.sdc``) are in ps and fF and cover
every clock the RTL uses. T is the ring period at the corner being timed.

============== ================ ========= ==========================================
Clock          Port             Period    Notes
============== ================ ========= ==========================================
``clk``        ``clk``          3333 ps   reference at 300 MHz
``div_state0`` ``div_state[0]`` 2 T       rises on odd ring edges
``div_out``    ``div_out``      16 T      rises on ring edge 0, four stages after
                                          bit 0 falls (source latency)
============== ================ ========= ==========================================

At the fast corner T is 102 ps, 15% below the shortest period the osc bench
gives at ff (8.52 GHz), so bit 0 runs at 4.9 GHz. At the slow corner T is
138 ps, on the same terms from 6.29 GHz at ss. Bits 3:1 are inputs timed from
the fall of bit 0, one divider stage a bit. A stage is 22 ps at ff and 44 ps
at ss, from a schematic run of four TSPC flops in ripple with 1 fF loads.

The copies load only at the bit 0 rises into states 3, 7, 11 and 15. Bits 3:2
and the ``div_out`` count last moved at least three ring periods before, so
those paths get two bit 0 periods. Bit 1, the copies' enable, gets one ring
period less a stage. With the band step in the sequencer, the tightest path
is bit 1's crossing to its first synchroniser stage (84 ps at the slow
corner), which misses by 4.9 ps (see the note on the bit 1 crossing in
``doc/failures``).

Each of the 30 bits that cross into the reference domain has a maximum delay
to the first synchroniser stage, without the clock trees' latency. The Gray
count and the copies get one bit 0 period, counted from after the source
latency of ``div_out``. The divider bits get their own ripple, one stage and
40 ps for the synchroniser's setup, which keeps their skew near one stage. The
crossings have no hold check. The reset into the divider's domains is a false
path, because it is released at any phase of the divider and the count's
start value drops out of every count difference.

The flow builds with the fast corner's numbers. Its final report
(``flow/corners.tcl``) then times the routed design three ways: the slow
Liberty against the fast ring, as built, the slow Liberty against the slow
ring, and the fast Liberty against the fast ring. The bench prints as
``setup_slack_ns`` the worse of the two slow-corner setup slacks, and as
``hold_slack_ns`` the fast corner's hold slack, both with the 5% derate.

The flow bench (``benches/flow.py``, signoff bench ``flow`` with no corners)
runs the script and reads ``6_corners.rpt``, the detailed router's last
violation count in its log, and the cell count, area and power of the finish
report. In its run of 2026-12-23 on the controller with the band step and the
synchronisers' first stage without reset (``python3 benches/flow.py --work
build/flow_sync``) it gave:

=========================================== ==========
Figure                                      Value
=========================================== ==========
setup slack, slow Liberty, fast ring        11.45 ps
setup slack, slow Liberty, slow ring        26.02 ps
setup slack, fast Liberty                   35.26 ps
hold slack, fast Liberty                    16.07 ps
hold slack, slow Liberty                    27.86 ps
router violations                           0
cells, with the tap cells                   2,847
standard-cell area                          334.0 um2
power, slow and fast Liberty                0.555 and 0.828 mW
wall time and CPU time                      10.4 and 10.4 minutes
=========================================== ==========

With the reset on the first stage, the band step's extra logic moved the first
stage of ``div_state[1]`` away from its port, and the path through the port
buffer and a placement buffer missed its bound by 4.9 ps. The flop without the
reset arc has the smaller setup, and the path now meets the bound.

The power is the flow's own estimate at the constrained clock rates, with
bit 0 at 4.9 GHz at both corners and the flow's default switching activity.
``make layout-plot`` draws ``doc/controller_layout.png`` from the final GDS.

The layout fault (``tests/faults/flow_ring_period_in_ns.patch``) writes the
slow ring period in ns, as 0.138, in the ps constraints. On a copy with the
patch applied, on the controller before the band step, the bench gave a setup
slack of -0.764 ns at the slow corner, so ``flow_setup`` fails. It was not run
again with the band step.

Not run here: a gate-level simulation, so the routed netlist's function is
not checked against the RTL.
