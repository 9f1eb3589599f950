Design review
=============

The plan was reviewed before design work, and each finding below is a concrete
failing case worked through it. A second review of the plan added L1 to L3. The
table keeps each finding, what we changed, and the test or run that covers it
today. "Not built yet"
means the covering run does not exist, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In steady lock with injection on, every static offset at the PFD is
       corrected by a fraction beta at every pulse, so it shows as
       deterministic jitter. At 20 uA a pump charge of 0.3 fC was a 15 ps
       offset.
     - One static-offset budget of 3.5 ps. Icp 100 uA with R 4.2 kOhm,
       C1 30 pF, C2 2.5 pF (same zero, pole and bandwidth), net pump charge
       at most 0.05 fC, beta at most 0.45.
     - ``pump`` bench prints net charge per reset overlap (0.076 to 0.095
       fC, over the 0.05 fC target, listed). ``loop`` bench prints the
       offset at zero net charge and ``dj_pp_ps`` at every corner. The
       ``pfd`` bench has the injector's parts of the static offset only.
   * - R2
     - high
     - A loop run started near lock with injection on and read after 150 ns
       still carries most of its preset error, because the injection-on
       tracking loop is first order with tau 0.4 to 1.2 us.
     - Find the injection-on equilibrium by short probes (vctrl held, net
       pump charge per cycle to zero), start the closed loop there, and give
       deterministic jitter only at a settled offset (R23).
     - ``loop`` bench at every corner: equilibrium search, then the jitter
       window at the equilibrium before the phase step. The fitted model
       carries tau.
   * - R3
     - high
     - A logic tap for refc misses the switch timing by the pulse gate and
       driver delay, with unequal slews in the two tap buffers, so the path
       mismatch is 10 to 30 ps.
     - Injector built from replica ring stages on vctrl and band, refc from
       a dummy stage 0, equal tap-buffer loads and slews.
     - ``pfd`` bench prints ``dtau_ps`` at bands 0, 16 and 31. Band 16 is
       within 1 ps at every corner, bands 0 and 31 reach 4.2 ps at ss.
   * - R4
     - high
     - The switch shifts the crossing by delta even when centred, so the loop
       settles at x_null and every pulse still corrects it.
     - Pulse about T/8 with a wide switch, beta at most 0.45, and a jitter
       line for the injection disturbance.
     - ``pfd`` bench prints delta, beta and x_null. beta is 0.5 to 0.6,
       over the 0.45 target (listed).
   * - R5
     - high
     - A five-step search on divider output counts resolves only 1.6 to 6%
       per window and is one-sided.
     - Count whole VCO cycles over 32 to 64 reference cycles, compare with
       the neighbour band, then a vctrl window check.
     - ``logic`` bench: band search cases at a band's centre, at plus and
       minus half a step and across codes 01111 and 10000 at 200, 250 and
       300 MHz, on a behavioural oscillator in Icarus. The same cases on the
       fitted model are not built yet (listed).
   * - R6
     - high
     - Calibrated cold at high supply, then warmed or dropped in supply while
       locked, the band runs out of reach.
     - Each band reaches S/2 plus one count plus the drift on each side of
       vmid. vmon flags the window edge.
     - Not built yet (crossing runs of the ``osc`` bench and the model case).
   * - R7
     - medium
     - The unpolarised switch has two lock points per period. Injection
       enabled more than T/4 from refc locks in the wrong one.
     - phase_ok must hold 16 cycles before inj_en, inj_en drops before
       preset, the model's pulling term has period T/2.
     - ``lockdet`` bench (see L1). The phase-domain ring of ``model/`` pulls
       with period T/2. ``logic`` bench cases ``inj_after_phase_ok`` and
       ``restart_order``. The model cases (inj_en at T/2, a 70 ps hit) are not
       built yet (listed).
   * - R8
     - medium
     - Counts read M or M+1 at random when the Gray update falls in the
       synchroniser's aperture.
     - Running difference of counts, loss of lock at plus or minus 2.
     - ``logic`` bench: coincident ``div_out`` and divider edges with the first
       synchroniser stage randomised, loss at a difference of two and none at
       one. The ``flow`` bench (stock OpenROAD flow at tt, both Liberty
       corners) holds each of the 30 crossing bits to a maximum delay to its
       first synchroniser stage, one bit-0 period after ``div_out``'s
       latency, and meets it (``doc/controller.rst``, implementation flow).
       The skew between bits has no minimum-delay bound (listed as
       ``controller_timing``).
   * - R9
     - high
     - Pump sources in weak inversion mismatch by 2.4 to 3.1% per pair.
     - Sources at gm/ID 12 to 15 per volt as series-parallel stacks.
     - ``pump`` bench prints the gm/ID of the sources, and ``pump_mc``
       holds 200 mismatch seeds to 3% (R66).
   * - R10
     - high
     - The replica node leaves vctrl at the window edges when an amplifier
       input pair runs out of range.
     - Complementary or SLVT inputs with a pbias port, at least 40 dB over
       the window at ss and ff.
     - ``pump`` bench prints Vrep minus vctrl and net charge per overlap at
       0.25, 0.35 and 0.45 V.
   * - R11
     - medium
     - A footer gated by vctrl near threshold gives a local Kvco varying 10
       to 100 times across the window.
     - Fixed footer plus a vctrl tuning branch, local Kvco within 2:1.
     - ``osc`` bench prints local Kvco at 0.25, 0.35 and 0.45 V for bands
       0, 16 and 31 and their largest ratio.
   * - R12
     - medium
     - Model agreement read cycle by cycle after injection has removed the
       step compares sub-picosecond residue.
     - Sample once per reference cycle at the PFD, compare the cycles above
       10% of a 20 ps step, add an injection-off step.
     - ``loop`` bench prints ``model_err_pct`` for the 20 ps step with
       injection on. The injection-off step is not built yet (listed).
   * - R13
     - medium
     - A settled transistor loop run would take hours.
     - Equilibrium start with about 25 reference cycles at 200 steps a VCO
       cycle.
     - ``loop`` bench records its steps and minutes at every corner, in the
       two-run form (R14, R24).
   * - L1
     - high
     - The lock detector sampled UP and DN at refc + T/8. UP rises only after
       the tap buffer, edge gate and PFD, and stays high for the reset delay,
       so in perfect lock both outputs can read high and phase_ok never
       holds, while feedback late by T/2 can read as good.
     - lockdet samples each gated edge with the other one delayed by T/8
       (fb at refd, ref at the gated ph1 edge), with two flops and no PFD
       outputs.
     - ``lockdet`` bench on transistors at offsets 0, plus and minus T/4
       and T/2.
   * - L2
     - medium
     - The reference clock captures the rippling divider state, so a count
       can be wrong by 7 or 8 on the 0111 to 1000 transition.
     - Retime the window-end request into the VCO domain, latch the settled
       divider state with the upper count there, and hand the held word to
       the controller.
     - Not built yet (controller), listed in ``signoff/pending``.
   * - L3
     - medium
     - During band search the PFD keeps running and the pump can fight the
       preset through vmid's resistance, pulling several bands to the same
       count.
     - With preset asserted the pump's enable is low and both currents are
       steered to the replica node while the amplifiers stay on.
     - ``pump`` bench prints ``preset_offset_mv`` with the PFD saturated.

Review of the first landing
---------------------------

The first landing was read as a design review of its netlists, benches and
failure notes, and its tt loop deck was run for step cost and convergence. R14 to
R29 are its findings. "Listed" means the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - high
     - The tt loop deck costs 28 ms a step, its operating point falls back to
       a transient op, and steps of 4 ps or more collapse with "timestep too
       small", so the loop sequence needs over an hour a corner.
     - Every macro run starts from an operating point with ``ring_en`` high
       and ph3 and ph4 set by ``.ic``, so the bias and pump are settled at
       time zero. A 1 Gohm shunt lets gmin stepping find that point. Coarse
       runs use a 2 ps cap and the rest 1.25 ps. Two-run form.
     - ``loop`` bench at every corner, which prints ``transistor_minutes``
       and ``transistor_steps``. The collapse is a NaN solution after a
       cap-long step across a lightly loaded inverter edge, which every
       retry starts from, because ngspice's charge tolerance never shortens
       a step on fF nodes (``doc/failures/loop-step-collapse.md``, listed as
       ``step_collapse``).
   * - R15
     - high
     - Kvco is 3.6 to 3.7 GHz/V where the loop locks, against 1.2 planned, so
       the injection-off crossover is 12 to 16 MHz against 5 MHz.
     - Measure band drift over temperature, lower Kvco as far as reach allows,
       then set Icp, R, C1 and C2 from the measured gains. The filter is now
       R 1.35 kOhm, C1 95 pF and C2 6 pF, for 5 MHz at tt with the measured
       Kvco (``doc/failures/loop-underdamped-ss.md``). ``make band-drift``
       measured each band's drift at fixed code and vctrl from -40 to 125 C
       on the schematic ring at tt, ss and ff: the reach over 0.25 to 0.45 V
       keeps 1.9 to 3.9% over half a step, one count and that drift at tt
       and ff, and at ss bands 0 to 16 fall 0.03 to 0.31% short, so Kvco is
       not lowered (listed as ``loop_gains`` and ``band_reach_drift``).
     - ``loop`` bench at every corner (local Kvco and the step response).
       ``make injection-off-step`` at tt: the tracking loop alone against the
       model. ``model`` bench prints crossover and phase margin: 4.1, 5.5 and
       3.6 MHz with 62, 60 and 55 degrees at tt, ss and ff.
       ``make band-drift`` writes ``doc/band_drift_{tt,ss,ff}.csv``.
   * - R16
     - high
     - No CI bench drives the PFD cell from the real taps and edge gates, so
       its pulse widths, dead zone and static error are unmeasured.
     - PFD section of the ``pfd`` bench.
     - ``pfd`` bench at every corner: up and dn widths, net charge against
       offset over 20 ps each side, ``static_err_ps`` (0.14, 0.66 and
       0.02 ps at tt, ss and ff). There is no dead zone. The charge gain
       through zero was 14 to 16% over Icp until the q latch's qb NAND was
       strengthened (``doc/failures/pfd-charge-gain.md``). With the refitted
       pump switches of R20 it is 2.5, 5.3 and 6.4% over Icp at tt, ss and
       ff, and at most 10.7% off anywhere over 20 ps each side (ss).
   * - R17
     - medium
     - The dummy stage 0 carries small LVT pairs where every ring node
       carries the 48-fin SLVT start device.
     - Idle ``ring_start`` copies on ``refc`` and ``refcn``.
     - ``pfd`` bench, dtau at bands 0, 16 and 31.
   * - R18
     - medium
     - The ``pfd`` and ``osc`` benches build the ring without the macro's
       own loads.
     - Benches built from the macro's parents.
     - ``pfd`` bench: the macro's ring, divider, dummy flops and tap loads,
       Δτ and x_pfd at bands 0, 16 and 31 at every corner. ``osc`` bench: the
       bias cell and pump in place of the diode stand-in. Its tap buffers
       still drive 10 fF (listed as ``bench_loads``).
   * - R19
     - medium
     - The pump's MOS charge-injection capacitors were removed after
       singular matrices.
     - A form that converges at every corner.
     - Every earlier form runs to the end once a singular matrix inside a
       completed operating-point search counts as recovered, and ngspice
       only ever names the dummies' own inner nodes. The best form (four
       gate-driven dummies on ``out``, source returned through 1 kOhm, down
       switches refitted) met the pump bench at tt, ss and ff and at the
       temperature crossings (worst net charge 0.031 to 0.036 fC), and
       ``pump_mc`` (2.00, 2.19 and 2.52%). With it the pfd bench's PFD deck
       lost its operating point at tt. Put back on the present cells, it
       passes the pfd bench at every corner but the loop bench's closed run
       at ss finds no operating point, so ``cp_core`` still has no
       compensation devices (``doc/attempts/pump-charge-injection-caps.md``,
       listed as ``pump_charge_injection_caps``).
   * - R20
     - medium
     - Net charge per overlap and beta overrun the static-offset and jitter
       budgets on paper.
     - Bring them inside, or show the offset and jitter within budget.
     - ``pump`` bench: with SLVT NMOS switches to ``out`` and the eight
       switch sizes refitted, the net charge per overlap is at worst 0.031,
       0.026 and 0.019 fC at tt, ss and ff
       (``doc/attempts/pump-overlap-charge.md``). ``loop`` bench prints
       ``static_offset_ps``, ``beta`` and ``dj_pp_ps``. Beta and the static
       offset's margin are still over budget (listed as
       ``injection_strength`` and ``static_offset``).
   * - R21
     - medium
     - A probe or a release before the pump's regulation has settled
       integrates a start-up burst into vctrl.
     - Loop runs start with the bias and pump settled. The controller waits
       16 reference cycles before the band search.
     - ``loop`` bench (settled operating point). ``logic`` bench case
       ``startup_hold``.
   * - R22
     - medium
     - The behavioural seed's offsets came from its XSPICE primitives, not
       from the circuit.
     - The model's offsets are the fitted injection null, PFD null, beta and
       lock range only. The seed is removed.
     - ``model/`` and the ``loop`` bench's model fit, ``model_agreement`` row.
   * - R23
     - high
     - A vctrl drift gate of 0.15 mV lets through an unsettled offset whose
       beta share reads as jitter.
     - Gate on the mean net pump charge a cycle from C1 and C2, at most
       Icp x 0.2 ps / beta.
     - ``loop`` bench prints ``net_charge_fc`` and gives ``dj_pp_ps`` only
       under the gate.
   * - R24
     - high
     - The single settling run cannot fit 25 minutes a corner.
     - The two-run form is the CI form, with the model fitted first.
     - ``loop`` bench at every corner in CI.
   * - R25
     - medium
     - CI time grows past its budget once every bench exists.
     - Each bench makes only the short runs it needs.
     - CI times in the README. The ``phases`` bench holds the pulse node through a copy of the injector's switch driver alone and takes 4 to 5 CPU-minutes a corner; ``pfd_mc`` takes about 8.
   * - R26
     - medium
     - No mismatch run covers the matched reference path.
     - ``pfd_mc`` bench.
     - ``pfd_mc`` bench in CI with the project's row ``static_offset_mc``. Over 20 seeds at band 16 the worst static offset is 2.52 (tt), 3.51 (ss) and 1.56 ps (ff), and sigma(dtau) 0.51 to 1.07 ps, as the finding estimated. The ss figure misses 3.5 ps (listed).
   * - R27
     - medium
     - A logic bench with a typed-in oscillator misses the cases that matter
       once Kvco is lowered.
     - The logic bench runs the fitted model with the controller through
       d_cosim.
     - ``logic`` bench, fitted at tt inside the bench: cold start at 200,
       250 and 300 MHz, half a step each side of the band picked, the
       01111/10000 boundary, both out-of-range targets and a 70 ps reference
       hit, each against its own expected outcome. ``make logic-outside``:
       injection on at the second lock point, and calibration at either end
       of temperature and supply followed by a ramp to the other, on the
       model fitted at tt and at ss (R36).
   * - R28
     - high
     - The landed equilibrium search stepped a fixed +2 mV, unlocked the
       ring, took the drift for the second lock point, and converged on its
       own step.
     - Each probe must be locked (last step under 1.5 ps) and near the
       reference (within a quarter VCO period), starts at its expected
       offset, and carries its unsettled decay to the settled charge. The
       secant stops on the residual charge.
     - ``loop`` bench log.
   * - R29
     - high
     - Injection lock holds over only about 4 mV of vctrl because the pull
       saturates outside the pulse.
     - The model's pull saturates at the fitted lock range. The pulse width
       and beta are unchanged. The range they give is 6.6 (tt) to 48 (ff)
       times the tracking loop's frequency error when injection comes on,
       where the plan asks for ten (listed as ``lock_range``).
     - ``loop`` bench prints ``lock_range_ps`` from its transistor probes
       (8.44, 5.50 and 8.78 ps a cycle at tt, ss and ff in CI). ``model`` bench prints
       ``drift_at_inj_ps``, the ring's largest drift a cycle over the 16
       cycles before ``inj_en`` in its cold start: 1.28, 0.71 and 0.18 ps
       at tt, ss and ff. Beta itself is over its budget (listed as
       ``injection_strength``).

Review of the mismatch, noise and doubled-wire landing
------------------------------------------------------

The third landing (mismatch runs, the random-jitter estimate, the crossings and
the doubled wire) was read from its cells, failure notes, ``signoff/pending``
and a fresh-clone CI run, and the loop bench was run outside CI at 200 and
300 MHz. R30 to R45 are its findings. Figures named "CI" come from the
fresh-clone run recorded in the README. Items marked "not built yet" belong to
the loop's whole frequency plan and its hold over drift, and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R30
     - high
     - Every lane ran at 54.5 to 56.1% duty with no mismatch, because a
       single ring node crosses mid-rail off the differential crossing and
       the lane buffer read one node.
     - ``lane_buf``: an NMOS pair with a mirror load reads rph_k against
       rph_k+4, then two inverters drive the 10 fF lane. The eight lanes are
       placed by the ``lanes`` parent, which the macro and every bench
       include.
     - ``phases`` bench prints the duty error with no mismatch at bands 0,
       16 and 31 and the worst of 20 seeds (``duty_cycle`` row), in CI 0.49, 0.65 and 0.50% worst of 20 seeds at tt, ss and ff, and at most 0.34% with no mismatch at bands 0, 16 and 31.
   * - R31
     - high
     - Phase spacing at ss was 2.11 ps against 2, three quarters of it from
       the lane buffers' 4:3-fin input inverters.
     - 24-fin input pair and 16-fin mirror, sized from one-sigma offset
       sweeps at ss.
     - ``phases`` bench (``phase_spacing`` row at ss), in CI 1.26 ps at ss (seed 14), sigma 0.39 ps a phase against the mean.
   * - R32
     - high
     - ``div_window``'s fixed delay outgrew ph0's low time at ss with
       doubled wire, so the edge gate passed two ph0 edges a cycle.
     - ``win`` is retimed on the falling edge of tap1 with the delay chain
       removed, and an idle clock inverter on tap0 keeps both taps equal.
     - ``window`` bench, margins at 3.2 and 4.8 GHz on the ring's own taps
       (project row ``window_margin``, at least 10 ps), in CI 22.9, 32.0 and 17.0 ps at tt, ss and ff, and in
       ``make wires`` (0.30 fF) 29.0, 22.2 and 20.5 ps. The loop locks at every corner in CI and in ``make wires``.
   * - R33
     - medium
     - With doubled wire at ss the pulse peaked at 619 mV, beta fell to
       0.27 and the loop did not settle after its step.
     - The pulse gate is doubled and serves as the pre-driver, and the two
       switch drivers are matched SLVT devices with a high threshold. A pair
       of inverters as pre-driver reached the rail but moved the pulse
       centre 7 to 12 ps off ``refc``.
     - ``pfd`` bench in ``make wires`` (0.30 fF, present cells): at ss beta 0.33 to 0.41 with the
       switch gate peaking at 615 mV or more at the bands for 3.2 to 4.8 GHz. The ``loop`` bench at ss
       with 0.30 fF locks there with beta 0.41, 2.08 ps of deterministic jitter and a model error
       of 6.5%.
   * - R34
     - medium
     - Random jitter 2.72 ps at ss, 93% of it nbias noise through the ring's
       footers.
     - The ring takes nbias through ``nbias_filter`` (10 kOhm, 5 pF, about
       3 MHz).
     - ``noise`` bench, in CI 0.70, 1.15 and 0.55 ps at tt, ss and ff, with the bias and the filter resistor together 55, 52 and 65% of the variance.
   * - R35
     - medium
     - The transistor loop runs in CI at 250 MHz only.
     - The loop and model benches take the reference frequency
       (``--ref-mhz`` or ``GIGAINJECT_REF_MHZ``, 250 MHz in CI), and
       ``make loop-ends`` runs both at 200 and 300 MHz at every corner. The
       search and alignment runs that collapse at 2 ps at ff go again at
       1 ps.
     - ``make loop-ends`` (``doc/loop_ends.txt``, rerun on the cells with the lane
       front ends, 2026-12-24). All six loop runs lock, and every row is met except
       model_agreement at 300 MHz at ss (21.04% against 20); deterministic jitter
       is 0.52 to 1.80 ps, where the runs before the front ends missed it at
       200 MHz at tt and ff (5.06 and 5.50 ps). The model's cold start locks
       within 2.80 us in all six (listed as ``loop_plan_ends``).
   * - R36
     - medium
     - Calibrated cold at high supply, the model loses lock twice on a ramp
       to hot at low supply.
     - A vmon drift in lock moves the band one code with injection off,
       lets the tracking loop settle and injects again without preset or a
       search. A step that does not bring vctrl back, or a band at the end of
       the range, restarts as before. STATUS flags each step (STEP and
       STEP_COUNT).
     - Logic cases ``vmon_drift_while_locked``, ``vmon_drift_step_no_help``,
       ``vmon_drift_at_band_0``, ``vmon_drift_held`` and ``band_step_count``.
       ``make logic-outside`` (model fitted from the schematic, commit
       53d2809, window at 0.38 to 0.60 VDD): both ramp directions end locked
       at the null with no restart, with two steps each at tt (644 to 676 ns
       out of lock a step) and one each at ss (936 and 944 ns). The
       ss fit at the cold end had stopped on a pairing fault in the pfd
       bench's injector probe (``doc/failures/pfd-free-record-end.md``).
   * - R37
     - medium
     - CI took 40.8 minutes and 204.5 CPU-minutes, and the loop runs every
       closed cycle at 200 steps because longer steps collapse.
     - The cause of the collapse is found in the simulator (R14). The closed
       run holds 1.25 ps through the jitter window, through a bench element
       that bounds the step, and runs the step response at 2 ps. 50 steps a
       VCO cycle collapse, so they are not used. The pfd bench runs its
       independent decks two at a time, caps the band decks at 2 ps before
       anything is read from them, and runs the pump sweep once.
     - ``loop`` bench: 44,270, 45,670 and 44,265 closed-run steps at tt, ss
       and ff against 56,571. ``pfd`` bench (``signoff sim``, schematic, on its
       branch, tt and ss before the collapse fallback that neither needed):
       8.4, 8.3 and 10.4 minutes at tt, ss and
       ff against 18.1, 23.3 and 22.9, with the same bands and PFD figures
       and the null gap moved by at most 0.029 ps
       (``doc/attempts/ci-budget.md``). CI time in the README (listed as
       ``ci_budget``).
   * - R38
     - medium
     - The reference path under mismatch gave a static offset of 3.51 ps at
       ss against the project's 3.5 ps row.
     - The injector's branch stages use ``branch_stage``, whose fixed
       footer is two 53-fin devices in series, and every tap buffer's input
       grows from 4:3 to 8:6 fins, with the replica nodes carrying the same
       growth.
     - ``pfd_mc`` bench (``static_offset_mc`` row). At band 16 on the first edge from rest it gave 3.85, 5.81 and 2.33 ps at tt, ss and ff in CI. It now measures at the band that serves 4 GHz with a priming edge, as the pfd bench does, and gives 2.09, 1.75 and 2.12 ps (``signoff sim ... pfd_mc --corner``, schematic, 0.15 fF, before the closing CI run); ``doc/failures/pfd-lane-buffer-load.md``.
   * - R39
     - high
     - A weak cross-coupled pair behind two inverters keeps 55% duty.
     - A differential stage. Every ring node, and ``refc`` and ``refcn``,
       carries two ``lane_buf`` inputs in opposite roles.
     - ``phases`` bench and the lane wiring tests.
   * - R40
     - medium
     - A lock window inside the pump's range at both supplies is at most
       0.376 to 0.612 VDD, and the net charge at its edges was not read.
     - vmon's ladder puts its taps at 0.38 and 0.60 VDD. The high tap sits
       9 mV below 0.45 V at 0.735 V, because the high comparator trips a few
       millivolts above its tap (``doc/failures/vmon-high-trip.md``). The
       pump bench reads the net charge and the mismatch at the window's edges
       and centre, and the lockdet bench steps vctrl through both taps both
       ways.
     - ``lockdet`` bench (row ``vmon_decisions``) at tt, ss and ff and at tt
       at 0.665 and 0.735 V: no wrong decision, trips at 0.3814 to 0.3815 and
       0.6041 to 0.6068 VDD, so the window runs from 0.254 V (0.665 V) to
       0.446 V (ff). ``pump`` bench at the three corners and the four
       crossings: mismatch at most 0.82% and net charge at most 0.197 fC at
       the window's edges (ss with the passives low). Both from ``signoff
       sim`` on commit cb75576, schematic.
   * - R41
     - medium
     - ``band_drift`` steps temperature only, while the supply adds about
       5.6% at band 16.
     - ``make band-drift`` over temperature and supply together. No band
       holds over the whole range, and one code step at a window edge always
       lands inside the window, so the controller steps the band in lock
       (R36).
     - ``make band-drift`` at tt, ss and ff with the window at 0.38 to 0.60
       VDD (schematic, commit cb75576): hold margin -5.5 to -7.8%, landing
       margin at least 3.47%, 2 to 4 steps from the worst calibration point
       (listed as ``band_reach_drift``). On the model a 100 us ramp between
       the ends took two steps each way at tt and one at ss (``make
       logic-outside``, R36).
   * - R42
     - medium
     - A stronger switch driver adds load on ``pulse_n`` and moves the pulse
       centre 1 to 3 ps.
     - The gate itself is the pre-driver, and its copy on ``c3`` grows with
       it, so ``pulse_n``'s match with the ``refc`` branch holds.
     - ``pfd`` bench prints delta-tau and x_null at the bands for 3.2, 4.0
       and 4.8 GHz, in CI dtau at most 1.39, 0.93 and 0.77 ps at tt, ss and ff.
   * - R43
     - medium
     - The nbias filter's own resistor noise and its settling before the
       band search were not counted.
     - The noise bench counts the resistor as its own source. ``preset``
       shorts the resistor during the bias wait, which grows to 64 reference
       cycles.
     - ``noise`` bench, and the ``model`` bench's start-up run (project row
       ``nbias_wait``), in CI 90, 40 and 130 ns of margin at tt, ss and ff, and ``lock_time`` 2.28, 2.18 and 2.18 us.
   * - R44
     - high
     - At 300 MHz at ss the probes gave beta 0.19 and a null 9.4 ps off.
       The pfd bench read the replica line's first edge from rest, which
       gave a longer pulse than every later edge.
     - The pfd bench primes the injector with one edge before the measured
       one, and picks the bands that serve 3.2, 4.0 and 4.8 GHz at each
       corner. The gate and drivers of R33.
     - ``pfd`` bench at the plan's bands, in CI beta 0.55 to 0.59, 0.36 to 0.42 and 0.59 to 0.61 at tt, ss and ff, static offset at most 1.25, 1.15 and 0.98 ps, pulse peak at least 690, 617 and 736 mV. Beta stays above 0.45 at tt
       and ff (listed as ``injection_strength``). In ``make loop-ends`` the
       loop's probes give beta 0.424 at 300 MHz at ss and 0.514 at 200 MHz
       at ff.
   * - R45
     - high
     - At 300 MHz at ff the probes' charges did not follow their offsets,
       and the closed run slipped.
     - Direct per-cycle runs of the probe decks at 300 MHz at ff show the
       pump's charge following the offset at 105 to 110 uA (Icp 103.7 uA)
       down to about 0.3 ps, so there is no dead zone. A short probe that
       starts away from its own equilibrium reads the slope about 10% flat.
       The search now probes a step made on the expected slope before it
       ends, and out of probes starts the closed run at the probed point of
       least charge. It ends only on a secant through two probes at the
       closed run's steps, because a secant through the coarse probe's
       point overshot at tt.
     - ``make loop-ends``: at 300 MHz at ff the loop locks with 3.87 ps of
       jitter and 15.4% model error
       (``doc/failures/loop-probe-slope-300mhz.md``). ``signoff sim`` loop
       at tt on dd1fd38: 0.0063 fC in the jitter window and 4.379 ps
       (``doc/failures/loop-window-unsettled-tt.md``). Since R55 one probe
       steps the reference period by 1 ps, which gives the slope over a
       drift of 1 ps instead of two probes a few tenths of a mV apart
       (tests ``test_equilibrium_on_the_linear_model`` and
       ``test_equilibrium_with_a_flat_or_reversed_slope_steps_on_icp_and_beta``).
   * - R53
     - high
     - Nearly all of det_jitter (4.3 to 4.4 ps at tt and ff) was one edge a
       reference cycle: lanes 0 and 4 read rph0 and rph4, the pair the
       injection switch shorts, and their crossing in the injected cycle
       came 3.4 to 3.8 ps early against the line through the cycle's other
       edges.
     - Every lane reads a lane front end, a half-size copy of the ring stage
       of its phase with the same bias and bank, which crosses after the
       pulse as ring stage 1 does (``doc/failures/lanes-injected-pair.md``).
       The loop bench prints each lane's TIE and the offset of the edge at
       the injected crossing, and the row ``lane_jitter`` holds every lane
       to 2.5 ps. Series resistors, filters and a smaller switch left 1.5
       ps or more (``doc/attempts/lane-jitter.md``).
     - ``signoff sim`` loop on commit 72432d5 (schematic, 2026-12-24):
       lane_jitter 1.409 ps (tt) and 1.522 ps (ff), the injected edge +0.80
       and +0.99 ps, which is the drift between pulses; the CI run's
       figures are in the datasheet. ``make loop-ends`` on the same cells:
       lane_jitter 0.54 to 1.80 ps at 200 and 300 MHz at tt, ss and ff
       (``doc/loop_ends.txt``).
   * - R54
     - medium
     - The noise bench left the lanes' own noise out, though it reaches the
       pins after the injection.
     - The noise bench counts a source ``lanes``: each front end's edge
       shift per uA drawn from its footer and an output, times the noise
       currents there from ``.noise`` mid-edge, and the lane buffer's input
       noise at balance over the crossing slope, with no injection or loop
       shaping. It is an estimate.
     - ``noise`` bench via ``signoff sim`` on 86327e6 (schematic,
       2026-12-24): share_lanes_pct 0.097, 0.112 and 0.060 at tt, ss and
       ff, random_jitter 0.657, 0.959 and 0.548 ps; tests
       ``test_lane_timing_from_two_synthetic_runs``,
       ``test_balance_noise_of_a_first_order_stage`` and
       ``test_lane_parts_known_answer``.
   * - R55
     - high
     - CI took 66.1 minutes and 397.9 CPU-minutes on 8 cores against the
       aim of 30 minutes. The loop bench ran three probes and 17 closed
       cycles, 40 to 52 minutes a corner, within about 10 minutes of its
       60-minute time-out at ss.
     - One equilibrium probe at the closed run's steps that steps the
       reference period by 1 ps, the closed run sized to its rows (R61),
       macro operating points by source stepping first, a coarse lead to
       the first counted edge. pfd_mc, pfd, model, logic, noise, phases and
       osc cut by their measured cost, the flow on four threads, the logic
       fault aimed at a bench of its own. Each bench's time-out at least
       twice its time.
     - CI's wall and CPU minutes, and each bench's, in the README's table of
       bench times (``make margins``). Attempts in
       ``doc/attempts/ci-budget.md``; ``ci_budget`` stays listed while CI
       is over 30 minutes or 200 CPU-minutes.
   * - R57
     - low
     - The README's short results table carried figures of an older commit
       than the datasheet beside it.
     - ``benches/margins.py --readme`` writes the README's table from the
       same runs as the datasheet, between marker lines, and its bench
       times from the same ``make test`` run.
     - ``make margins``; tests ``test_readme_table_names_the_worst_corner_at_each_load``
       and ``test_bench_times_read_wall_and_cpu_of_each_run``.
   * - R58
     - high
     - model_agreement was set by the first cycle after the step: the
       transistor's first sample already carried 2 to 4 ps of correction
       where the model's was the whole step.
     - In lock 8 to 10 ps of the pulse comes before the ph0 crossing that
       the PFD samples and advances it by 2 to 3 ps; the step moves the
       pulse past that edge. The model's PFD now samples the ring edge
       against the pulse, with the lead and its share of the pull measured
       by the loop bench's probe, the pump's gain on the step from the
       filter's charge in the step cycle, and the ring slower after the
       fine-step span by the bench's measured shift
       (``doc/failures/model-first-cycle.md``).
     - ``signoff sim`` loop on the cells before the lane front ends
       (branch model-first-cycle, 2026-12-24): model_agreement 8.34, 4.40
       and 7.39 % against 16.77, 10.48 and 15.51 in CI; the CI run's
       figures on the landed cells are in the datasheet.
   * - R59
     - high
     - The loop had never run at the specification's crossings of
       temperature and supply.
     - ``make loop-crossings`` runs the loop bench at ss with -40 C and
       0.735 V and at ff with 125 C and 0.665 V and keeps the whole output
       in ``doc/crossings/``.
     - ``make loop-crossings`` on commit 9da2618 (schematic, 2026-12-24,
       ``doc/crossings/loop_ss_cold.txt`` and ``loop_ff_hot.txt``): locked at
       both; det_jitter and lane_jitter 1.778 and 1.778 ps at ss cold, 0.560
       and 0.584 ps at ff hot; model_agreement 5.10 and 15.92 %; power 3.12
       and 3.80 mW.
   * - R60
     - high
     - A ring-stage copy ahead of each lane adds its own delay error to its
       lane, and near full size its input load takes band 0 under 4.8 GHz.
     - The front end is a half-size copy with keepers weaker than the ring
       stage's share (6 fins), since the keepers' offset moves its crossing
       like a latch's. Passive integration was tried first and left 1.5 to
       2.3 ps at the injected edge.
     - Phases bench at ss on 72432d5's cells: phase_spacing 1.713 ps (1.966
       with 10-fin keepers, 1.270 before the front ends); osc bench at tt:
       tuning_high 6.69 GHz (7.31 before); both wire loads in the
       datasheet.
   * - R61
     - high
     - With about ten closed cycles only four follow the step, and the
       lock decision's spread of the last three reads 6.9 to 9.7 ps in the
       recorded plan-end runs.
     - Six cycles before the step and seven after it at tt and ff, nine at
       ss, or more where the probe's beta needs them
       (``after_step_cycles``).
     - ``loop`` bench at tt, ss and ff: the last three post-step cycles
       spread 0.15, 0.11 and 0.14 ps in the runs of 2026-12-24 (loop5 in
       ``doc/attempts/ci-budget.md``). Test ``test_after_step_cycles``.
   * - R62
     - high
     - The plan's CI allocation summed to about 225 CPU-minutes before the
       interpolators and 293 with two-worker benches counted twice, and
       the loop's time was in its probes.
     - The allocation was rebalanced to about 200, the loop's cut taken
       from its probes, pfd_mc's from work shared across seeds.
     - CI's figures against the allocation in the README's table of bench
       times and in ``doc/attempts/ci-budget.md``.
   * - R63
     - high
     - The dummy stage 0 carried the lanes' load on ``refc`` and ``refcn``,
       but the replica line carried only the tap growth, so ``refc`` lagged
       the pulse centre by 1.2 to 1.8 ps of the loaded stage's delay.
     - The dummy stage carries a whole lane front end with its lane
       buffers, and each replica node of the pulse branch (q1 to q4, c3)
       carries a front-end input.
     - pfd bench at tt on a0eb9fa (schematic, 2026-12-24): null gap 0.55,
       0.44 and 0.32 ps at the bands serving 3.2, 4.0 and 4.8 GHz against
       1.20, 1.01 and 0.94 ps in CI, dtau 0.70 to 0.35 ps against 1.39 to
       0.91; pfd_mc at tt: static_offset_mc 1.703 ps against 2.094 in CI.
   * - R64
     - medium
     - A shorter closed run silently drops cycles from the model
       comparison, because ``agreement_pct`` compares only the cycles it is
       given.
     - The comparison fails where the model is still above its tenth of
       the step at the last recorded cycle.
     - Test ``test_agreement_refuses_a_record_cut_while_the_model_is_above_its_floor``;
       in the loop runs of 2026-12-24 (loop5) the model's last cycle is at
       0.53, 0.54 and 0.54 ps against its 2 ps floor.
   * - R65
     - medium
     - The committed plots predated the landed cells, while the README
       said they came from ``make``.
     - Each plot's title names the commit and the date of the run that
       drew it (``benches/plots.py``), and the four plots were drawn
       again from the landed cells: from the osc, loop, noise and flow
       benches' tt folders of the fresh-clone CI run of 2026-12-24 on
       commit ad8e2fe, with the lane front ends (schematic; the layout from
       the flow's final GDS).
     - ``make``; ``benches/plots.py`` on that CI run's folders; test
       ``test_run_stamp_names_the_commit_and_the_newest_file_date``.
   * - R66
     - high
     - The mismatch run's 30 seeds missed a tail: over 200 seeds the pump
       reached 4.03% at ff against 3%, about one pump in 60.
     - Both source stacks at 2.25 times their gate area, at the same
       W/L.
     - ``pump_mc`` over 200 seeds (row ``pump_mismatch_mc_wide``).
