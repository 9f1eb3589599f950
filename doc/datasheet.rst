gigainject datasheet
====================

gigainject is an injection-locked clock multiplier for ASAP7 at 0.7 V. It takes a
200 to 300 MHz reference, multiplies it by 16, and gives a quad of serial-link lanes
eight phases of a 3.2 to 4.8 GHz clock, 45 degrees apart. A four-stage
pseudo-differential ring is shorted across its first stage once every reference
cycle, which resets the jitter it has gathered. A charge-pump tracking loop holds
the ring's free-running frequency at 16 times the reference, so the injection
never corrects a standing frequency error. A small controller, clocked by the
reference, starts the macro, picks one of its 32 bands and watches the lock.

The IP is a transistor-level macro (``cells/gigainject.sp``) and the controller's
RTL (``rtl/``). This is a pre-layout design. Every figure below comes from the
schematic with 0.15 fF of wire on every local net, from the same schematic with
0.30 fF on every net as a stand-in for layout, or from the phase-domain model
fitted to the schematic, as the results table says for each row.

Block diagram
-------------

::

    ref ─► injector (replica ring stages) ─ pulse ─► switch across ring stage 0
              └─ refc, refd (dummy stage 0) ─► tap buffers ─► edge gates ─┐
                                                                         PFD ─► pump ─► filter ─ vctrl ─► ring
    ph0, ph1 ─► tap buffers ─┬──────────────────────► edge gates (win) ───┘        │
                             └─► div16 (window retimed on tap1) ─► div_out, state  lockdet ─► phase_ok
    bias ─ nbias ─► nbias filter (shorted in preset) ─► ring footers          vmon ─► vc_low, vc_high
    ring ph_k-1, ph_k+3 ─► lane front end ─► front_k against front_k+4 ─► lane buffer ─► ph_k

    controller (ref clock): sequencer, band search, VCO counter, lock monitor,
    APB registers ─► band[4:0], inj_en, preset, ring_en

The ring runs from a bias current whose footers take the band code as a binary
capacitor bank and vctrl as a tuning voltage. The injector copies the ring's
stage delay in a line of replica stages, so its pulse lands on stage 0's crossing
at every band and corner. The PFD compares the dummy copy of stage 0 (``refc``)
with the ring's ``ph0`` inside a window from the divider, so the pump sees the
phase error once every reference cycle.

The injection switch pulls stage 0's two outputs together, so their crossing in the
injected cycle is set by the short and came 3.4 to 3.8 ps early at tt (loop bench
and a copy of its closed deck, CI run on commit b580513, schematic). The lanes therefore
never read the ring nodes. Each lane buffer compares the outputs of a lane front end,
a half-size copy of the ring stage that drives its phase, fed by the same pair and
biased and banked like it. Like ring stage 1, the copy integrates through the pulse
and crosses after it, so the edge at the injected crossing carries only the ring's
small drift between pulses, as every other edge does.

Pins
----

The macro's pins:

============ ========= =========================================================
Pin          Direction Description
============ ========= =========================================================
``vdd``      supply    0.7 V, plus or minus 5%
``vss``      supply    ground
``ref``      in        reference clock, 200 to 300 MHz, 50% duty
``ring_en``  in        bias and ring enable, from the controller
``preset``   in        holds vctrl at VDD/2 and shorts the nbias filter
``inj_en``   in        injection enable
``band4:0``  in        band code, a higher code is a lower frequency
``ph0:7``    out       lane clocks, phase k at k times 45 degrees, 10 fF load each
``div_out``  out       ring frequency divided by 16
``state3:0`` out       divider state, VCO cycles since ``div_out`` rose
``phase_ok`` out       UP and DN both low at ``refc`` plus T/8
``vc_low``   out       vctrl below 0.38 VDD
``vc_high``  out       vctrl above 0.60 VDD
``vctrl``    out       tracking voltage, for test only, no load
============ ========= =========================================================

The controller's ports are listed in ``doc/controller.rst``. Its register
interface is APB with zero wait states, clocked by the reference.

Operating conditions
--------------------

================================ ======================================
Condition                        Range
================================ ======================================
Supply                           0.665 to 0.735 V
Junction temperature             -40 to 125 C
Reference                        200 to 300 MHz
Output                           16 times the reference, 3.2 to 4.8 GHz
Load on each phase               10 fF
Corner tt                        typical devices, 0.7 V, 25 C
Corner ss                        slow devices, 0.665 V, 125 C, R and C 20% high
Corner ff                        fast devices, 0.735 V, -40 C, R and C 20% low
Wire on each local net           0.15 fF (0.30 fF as the layout stand-in)
================================ ======================================

Start-up and registers
----------------------

After reset the controller raises ``ring_en`` with ``preset`` held, which holds
vctrl at VDD/2 and shorts the nbias filter's resistor. It waits 64 reference
cycles for the bias and the filtered nbias, then searches the band by counting
VCO cycles over windows of 32 reference cycles (a binary search and a check of
the neighbour). It then releases ``preset`` with injection off and lets the
tracking loop acquire for 100 reference cycles. If vmon flags vctrl outside 0.38
to 0.60 VDD, the band steps once toward the centre and the loop acquires again.
Injection is enabled after ``phase_ok`` has held for 16 reference cycles, and
``locked`` follows the first clean count window. A loss of lock (a running count
difference of two VCO cycles, ``phase_ok`` falling, or a vmon flag for 16 cycles)
drops ``inj_en`` and restarts the sequence unless HOLD is set. The model gives a
cold start of 2.2 to 2.3 us at 250 MHz (results table, ``lock_time``).

====== ======== ======= ====== ======= ============================================
Offset Register Bits    Access Reset   Field
====== ======== ======= ====== ======= ============================================
0x00   CONTROL  0       RW     0       OVERRIDE, use OVERRIDE_BAND without a search
0x00   CONTROL  1       RW     0       INJ_OFF, injection forced off
0x00   CONTROL  2       RW     0       HOLD, no restart on a loss of lock
0x00   CONTROL  3       W      0       RESTART, write 1 to restart
0x00   CONTROL  12:8    RW     16      OVERRIDE_BAND
0x04   WINDOW   6:0     RW     32      M, count window in reference cycles, 32 to 64
0x04   WINDOW   27:16   RW     100     SETTLE, acquisition time in reference cycles
0x08   STATUS   3:0     R      0       STATE of the sequencer
0x08   STATUS   12:8    R      16      BAND in use
0x08   STATUS   16      R      0       LOCKED
0x08   STATUS   17      R/W1C  0       LOSS, sticky loss of lock
0x08   STATUS   18      R      0       CAL_FAILED
0x0C   COUNT    15:0    R      0       last window's VCO cycles, four fractional bits
0x0C   COUNT    27:16   R      0       running count difference, signed, 1/16 cycle
====== ======== ======= ====== ======= ============================================

Controller
----------

The controller goes through the kit's stock OpenROAD flow (``flow/``), timed at
the slow and fast Liberty corners with a 5% derate. Its divider-side clocks are
timed at a ring 15% faster than the fastest band reaches, so bit 0 of the
divider runs at 4.9 GHz in the constraints. In the flow bench's run of
2026-12-23 it routes with no violation in a 30 by 30 um die:

=================================== ==========================
Figure                              Value
=================================== ==========================
cells, with the tap cells           2,847
standard-cell area                  334.0 um2
setup slack, slow corner            11.4 ps
hold slack, fast corner             16.1 ps
power, slow and fast corner         0.56 and 0.83 mW
=================================== ==========================

The power is the flow's own estimate at the constrained clock rates and its
default switching activity, so it is an upper figure for 4 GHz. Its layout is
shown under the plots below.

Results
-------

Each cell gives the figure at 0.15 fF and at 0.30 fF of wire on every local net,
with a dash where that run did not measure it. The worst margin is the distance
inside the limit over both loads and every corner, in percent of the limit. The
0.15 fF figures come from the fresh-clone CI run and the 0.30 fF figures from
``make wires``, both named under the table. The run column says what kind of
netlist gave the 0.15 fF figure: the transistor schematic, the phase-domain model
fitted to the schematic benches at that corner, or the controller. The 0.30 fF
column is the layout stand-in in every row.

.. results table, generated by benches/margins.py --datasheet; edit the generator, not the table

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Worst margin (%)
     - Run
     - Status
   * - tuning_low
     - at most 3.2 GHz
     - 1.737 / 1.782
     - 1.23 / 1.251
     - 2.621 / 2.726
     - 14.81
     - schematic
     - met
   * - tuning_high
     - at least 4.8 GHz
     - 6.673 / 7.052
     - 5.803 / 5.989
     - 7.666 / 8.312
     - 20.9
     - schematic
     - met
   * - band_overlap
     - at least 10 %
     - 66.7 / 62.89
     - 54.46 / 49.65
     - 76.33 / 72.89
     - 396.5
     - schematic
     - met
   * - pump_mismatch
     - at most 1 %
     - 0.06143 / 0.06143
     - 0.384 / 0.384
     - 0.048 / 0.048
     - 61.6
     - schematic
     - met
   * - pump_mismatch_mc
     - at most 3 %
     - 1.554 / 1.554
     - 1.753 / 1.753
     - 1.98 / 1.98
     - 34
     - schematic
     - met
   * - phase_spacing
     - at most 2 ps
     - 
     - 1.713 / 1.329
     - 
     - 14.33
     - schematic
     - met
   * - duty_cycle
     - at most 2 %
     - 0.6323 / 0.4787
     - 0.7703 / 0.7123
     - 0.6183 / 0.4971
     - 61.49
     - schematic
     - met
   * - lock_typical
     - at least 1
     - 1 / 1
     - 
     - 
     - 0
     - schematic
     - met
   * - lock
     - at least 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 0
     - schematic
     - met
   * - det_jitter
     - at most 5 ps
     - 1.135 / 3.735
     - 0.7491 / 2.15
     - 1.327 / 4.173
     - 16.53
     - schematic
     - met
   * - power
     - at most 12 mW
     - 3.266 / 2.772
     - 
     - 
     - 72.78
     - schematic
     - met
   * - model_agreement
     - at most 20 %
     - 12.57 / 14.64
     - 15.76 / 6.57
     - 10.87 / 14.52
     - 21.2
     - schematic
     - met
   * - random_jitter
     - at most 3.5 ps
     - 0.6559 / 0.6943
     - 0.9571 / 1.15
     - 0.546 / 0.5433
     - 67.15
     - schematic, .noise and ISF estimate
     - met
   * - random_jitter_stretch (stretch)
     - at most 2.5 ps
     - 0.6559 / 0.6943
     - 0.9571 / 1.15
     - 0.546 / 0.5433
     - 54
     - schematic, .noise and ISF estimate
     - met
   * - lock_time
     - at most 3 us
     - 2.212 / 2.208
     - 2.184 / 2.489
     - 2.26 / 2.184
     - 17.05
     - model, fitted at the corner
     - met
   * - static_phase_error (stretch)
     - at most 5 ps
     - 0.3604 / -
     - 0.708 / -
     - 0.228 / -
     - 85.84
     - schematic
     - met
   * - logic_bench
     - at most 0
     - 0 / 0
     - 
     - 
     - 
     - controller in Icarus and the model at tt
     - met
   * - logic_reset
     - at most 0
     - 0 / 0
     - 
     - 
     - 
     - controller in Icarus and the model at tt
     - met
   * - flow_setup
     - at least 0 ns
     - 0.01145 / -
     - 
     - 
     - 
     - controller layout
     - met
   * - flow_hold
     - at least 0 ns
     - 0.01607 / -
     - 
     - 
     - 
     - controller layout
     - met
   * - flow_routed
     - at most 0
     - 0 / -
     - 
     - 
     - 
     - controller layout
     - met
   * - lockdet_decisions
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 
     - schematic
     - met
   * - vmon_decisions
     - at most 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 
     - schematic
     - met
   * - preset_hold
     - at least -1, at most 1 mV
     - -0.0002344 / -0.0002345
     - -0.007535 / -0.007535
     - -4.352e-05 / -4.348e-05
     - 99.25
     - schematic
     - met
   * - static_offset_mc
     - at most 3.5 ps
     - 1.452 / 1.417
     - 1.509 / 1.885
     - 1.959 / 1.814
     - 44.03
     - schematic
     - met
   * - nbias_wait
     - at least 0 ns
     - 88.18 / 89.88
     - 38.58 / 40.18
     - 130.3 / 130.3
     - 
     - schematic, start-up run
     - met
   * - pump_mismatch_mc_wide
     - at most 3 %
     - 2.025 / 2.025
     - 1.801 / 1.801
     - 2.571 / 2.571
     - 14.3
     - schematic
     - met
   * - logic_cases
     - at most 0
     - 0 / -
     - 
     - 
     - 
     - schematic
     - met
   * - lane_jitter
     - at most 2.5 ps
     - 1.144 / -
     - 0.7599 / -
     - 1.327 / -
     - 46.94
     - schematic
     - met
   * - window_margin
     - at least 10 ps
     - 22.94 / 28.95
     - 32.01 / 22.22
     - 17 / 20.51
     - 70
     - schematic
     - met

.. end of results table

The 0.15 fF figures come from the fresh-clone CI run of 2026-12-26 (commit 3c29824,
``signoff run``). The 0.30 fF figures come from ``make wires`` of 2026-12-24, run
with the benches and cells of commit 4159ac4 (``doc/wires_run.txt``), before the lane
front ends were added, except the pump's rows, which the pump and pump_mc benches
gave again at 0.30 fF on the present pump (``doc/wires_pump_run.txt``); ``make wires`` has not been run on the present cells, and
``lane_jitter`` has no 0.30 fF figure. The flow rows have no 0.30 fF figure,
because the controller is timed on its own routed layout. ``doc/margins.rst``
gives each margin at each corner and load.

Open items
----------

Every binding row of the specification is met at tt, ss and ff with 0.15 fF of
wire, and was met with 0.30 fF on the cells before the lane front ends. What the
integrator should still know:

- CI runs the closed transistor loop at a 250 MHz reference. ``make loop-ends``
  ran it at 200 and 300 MHz at every corner on the present cells
  (``doc/loop_ends.txt``, schematic, 0.15 fF, runs of 2026-12-24). It locked in
  all six runs with deterministic jitter of 0.52 to 1.80 ps (5.06 and 5.50 ps at
  200 MHz before the lane front ends), and every loop row was met but one: at
  300 MHz at ss the model's step response differs from the transistors' by 21.04%
  of the step against 20% (``loop_plan_ends``). ``make loop-crossings`` ran the
  loop at ss with -40 C and 0.735 V and at ff with 125 C and 0.665 V on the present
  cells, and every loop row was met (``doc/crossings/``).
- No band holds its frequency over the whole range of temperature and supply
  (``make band-drift``). When vctrl leaves vmon's window in lock, the controller
  moves the band one code with injection off and injects again without a
  search, and flags the step in STATUS. On the model at tt a 100 us ramp
  between -40 C and 0.735 V and 125 C and 0.665 V, either way, takes two such
  steps of 644 to 676 ns out of lock each and ends locked. On the model fitted
  at ss it takes one step of 936 to 944 ns and ends locked (``make
  logic-outside`` on commit 53d2809, models fitted from the schematic).
- Injection is stronger than planned at tt and ff (beta 0.55 to 0.61 against 0.3
  to 0.45), and at tt the lock range is 7.8 times the ring's drift before
  injection starts, against the planned ten.
- The pump carries no MOS charge-injection devices. The best form found meets the
  pump benches but leaves the closed loop at ss without an operating point.
- At ss with the resistors and capacitors 20% low, outside the three corners, the
  pump's up/down mismatch is 1.81% against its 1% limit (pump bench of
  2026-12-26, schematic).
- The controller's crossing bits are held to a maximum delay each, but the skew
  between them has no separate bound.

The project lists each of these, with its figures and the attempts made, in
``signoff/pending``.

Plots
-----

.. image:: tuning_curves.png

Tuning curves of every band at tt (``osc`` bench, schematic, 0.15 fF).

.. image:: lock_transient.png

Lock transient at tt (``loop`` bench, transistor run and fitted model).

.. image:: phase_noise.png

Phase noise by source at tt (``noise`` bench, schematic, an estimate from .noise
and the impulse sensitivity).

.. image:: controller_layout.png

The controller after routing (``flow`` bench, stock OpenROAD flow).
