Porting the pump to 0.7 V
=========================

Our tracking pump is the mismatch-compensated pump with an active replica
branch from "A low power low noise 65nm charge pump using mismatch
compensation and smoothing capacitor" (Samaras and Hatzopoulos, section II).
That design runs at 1 V with vctrl from 0.3 to 0.75 V and 150 uA. Ours runs
at 0.7 V, down to 0.665 V at ss, with vctrl from 0.25 to 0.45 V and about
100 uA. The topology came across whole, except for the MOS charge-injection
capacitors described below:

- the amplifier (``cp_amp``) regulates the source gates against the output,
- the unity buffer (``cp_buf``) holds the replica node at vctrl,
- always-on dummy switches sit in the reference branch,
- a smoothing capacitor loads the buffer output,
- the front end (``cp_s2d``) keeps the transmission-gate delay and latch.

What changed is the devices. At 0.7 V a threshold and a saturation voltage
take a larger share of the supply, so every place where they had to fit under
1 V had to be looked at again. At ss with vctrl at 0.45 V the up side has
0.215 V for its switch and its source together, and at 0.25 V the amplifier
and buffer inputs leave 0.25 V for an input pair and its tail.

Each change below shows the pump bench on the earlier form next to the
present cells. The earlier forms are not the 65 nm circuit,
which cannot be run here. They are the forms a designer starts from when the
1 V design is carried to this kit: the first cuts recorded in our failure
notes, or the reference design's own choice where we have no record.

How the figures are made
------------------------

Every earlier form is a patch in ``doc/porting/`` that turns the present
cells into that form. ``make porting`` copies the cells, benches and sign-off
configuration into ``build/porting/FORM``, applies the patch, and runs
``signoff sim signoff/gigainject.toml pump --corner C --out
build/signoff/porting_FORM_C`` at tt, ss and ff. The present cells are run the
same way as the form ``present``. The whole output, failures too, is kept in
``doc/porting_run.txt`` with its commit and date, and ``benches/porting.py``
turns it into the tables below. Every figure in this note comes from that run
(schematic, 0.15 fF of wire on each local net), except where a section names
another run. It took about 30 minutes for the 27 bench runs, with other runs
sharing the machine.

The tables show these pump bench figures:

============================ ============================================================
Column                       Pump bench figure
============================ ============================================================
Mismatch                     ``mismatch_pct``, worst up/down mismatch over 0.25 to 0.45 V
Iup / Idn                    ``iup_ua`` and ``idn_ua`` at 0.35 V
Vrep - vctrl                 ``vrep_minus_vctrl_mv_*`` with both switches off, the largest
                             of 0.25, 0.35 and 0.45 V with its sign
Qnet                         ``qnet_worst_fc``, net charge per 25 ps reset overlap, the
                             largest magnitude of 0.25, 0.35 and 0.45 V
gm/ID up / down              ``gm_id_up`` and ``gm_id_dn`` of the two sources at 0.35 V
Amp gain, buffer gain        the lower of ``amp_gain_db_*`` or ``buf_gain_db_*`` at 0.25
                             and 0.45 V
============================ ============================================================

We hold them to the specification's 1% mismatch (its binding rows), to
0.05 fC of net charge per overlap (the static-offset budget, design review
item R1) and to 40 dB of gain in both amplifiers (design review item R10).

Current sources
---------------

In the 65 nm design each source is a single long transistor, and the
amplifier takes care of its channel-length modulation. We use one drawn length
(20 nm), so a long device becomes a stack of devices on one gate, of which only
the top drain moves when the switches steer. Both stacks started as the same
eight-high column of 200-fin LVT devices (1600 fins), as if there were the
same room above and below vctrl.

At 0.7 V that room is not the same. At ss and 0.45 V the up switch drops 37
to 52 mV and leaves the up stack under 0.18 V (the failure note "Pump: up
source out of headroom at ss and 0.45 V"), so an eight-high stack runs close
to triode. We made the up stack six-high with 400 fins (2400 fins), which
has a lower saturation voltage and more fins, and the down stack stayed
eight-high. Both stacks later grew to 2.25 times that gate area at the same
W/L for matching (next section): the up stack is now nine-high at 600 fins
(5400 fins) and the down stack twelve-high at 300 fins (3600 fins). The
earlier form below gives the up source the down source's twelve-high column.

.. include:: porting_table.rst
   :start-after: .. begin sources
   :end-before: .. end sources

At ss the twelve-high up stack runs at a gm/ID of 8.51 /V against 13.0 /V
for the present stack. Its mismatch is 0.91% against 0.38%, its net charge per
overlap is 0.172 fC against 0.043 fC, over three times the budget, and the
amplifier's gain at 0.45 V drops to 39.4 dB. At tt and ff the equal stack
gives less charge (0.018 against 0.035 fC at tt, 0.024 against 0.033 fC at ff)
and at ff matches slightly better (0.038 against 0.048%), so the change was
made for ss alone.

We did not build a cascode on its own bias, which a 1 V design might use in
place of a stack. The macro has no cascode bias, and even in weak inversion
each device needs about 3 kT/q (0.1 V at 125 C) to saturate, so two of them
need more than the 0.18 V left at ss.

Source area
-----------

Under threshold mismatch the up/down mismatch is set by the source stacks
against their copies in the reference branch, because the amplifier matches
the reference branch's currents and the core only copies them. A 1 V design
could buy matching with a lower gm/ID. Here the sources already run at a gm/ID
of 24 (up) and 20 /V (down) at ff, and the up stack has about 0.18 V at ss, so
only gate area lowers that offset. Both stacks grew to 2.25 times their gate
area at the same W/L (the failure note "Pump: the mismatch run's 30 seeds hid
a tail over 3%"). The earlier form has the up source six-high at 400 fins and
the down source eight-high at 200 fins, with the same switches.

.. include:: porting_table.rst
   :start-after: .. begin matching
   :end-before: .. end matching

The pump bench adds no offsets, so the table shows only what the larger stacks
cost: the net charge per overlap is 0.043 against 0.039 fC at ss and 0.033
against 0.015 fC at ff, inside the budget, and Icp moves by 0.7% at most.
What they buy shows in the mismatch run, which ``make porting`` does not run.
The failure note's pump_mc runs over seeds 1 to 200 give 3.14, 2.41 and 4.03%
at tt, ss and ff on the earlier form, against 2.03, 1.80 and 2.57% on the
present cells.

Amplifier and buffer inputs
---------------------------

At 1 V both amplifiers see inputs of 0.3 to 0.75 V, where an LVT NMOS pair and
its tail fit easily. At 0.7 V the inputs come down to 0.25 V. We took SLVT
input pairs in both, so that the pair's gate-source voltage plus the tail's
drain voltage stays under 0.25 V at every corner.

.. include:: porting_table.rst
   :start-after: .. begin inputs
   :end-before: .. end inputs

The regulating amplifier hardly notices LVT inputs (41.2 against 41.0 dB at
ss), because its 32-fin pair runs at a quarter of the current density of the
buffer's pair. The buffer's
8-fin pair does. Its gain at 0.25 V falls from 47.0 to 35.6 dB at tt, from
40.8 to 31.0 dB at ss and from 47.8 to 34.3 dB at ff. The replica node then
sits 0.76, 1.36 and 0.72 mV below vctrl at 0.25 V, where the present buffer
holds it within 0.12 mV. Mismatch and net charge move little (0.40 against
0.38% and 0.045 against 0.043 fC at ss). The SLVT pair is what keeps the
buffer above 40 dB at 0.25 V.

Amplifier load and second stage
-------------------------------

The first ``cp_amp`` had an SLVT pair (8 fins), a 4-fin LVT mirror load, an
LVT second-stage PMOS and a one-device sink. With the inputs at 0.45 V and
0.665 V of supply, the mirror node sits one LVT gate drive below the rail and
the input pair is left with about 0.1 V across it. We moved the load and the
second-stage PMOS to SLVT, made the sink two-high and widened the load, which
lifts the mirror node and holds the pair in saturation. The pair and load were
later made four times wider again for the mismatch run, so the earlier form
here also has the narrower pair. The bench adds no offsets, so the pair's
width shows here only through its current density.

.. include:: porting_table.rst
   :start-after: .. begin amp_load
   :end-before: .. end amp_load

On the pump bench the first cut does not show the collapse recorded in the
failure note "Pump: amplifier gain collapsed at ss with the inputs at 0.45 V"
(31.2 dB at ss and 0.45 V, from a standalone deck that the repository does not
keep). In place its gain at ss is 49.2 dB at 0.25 V and 44.1 dB at 0.45 V,
against 41.0 and 40.6 dB for the present amplifier, which leaves the present
cell only 0.6 dB over the 40 dB at ss. The first cut does match worse at ss
(0.58 against 0.38%). We have not run the standalone deck again, so the bench
alone does not confirm that this change was forced by headroom.

Steering switches
-----------------

The 65 nm design steers with complementary transmission gates. Our first
switch set did the same, with LVT devices of 32 fins a side and the down
switch to ``out`` trimmed to 24 and 28 fins. Its gates cross at mid-rail,
about 0.35 V, while the channel sits at 0.25 to 0.45 V, so all four devices
of a pair are nearly off for part of every edge. During that time the source
current charges the top drain of its stack, and ``sp`` and ``sn`` swing by up
to 0.18 V. At ss the swing also starves the sources near the ends of the
range. We made the NMOS switches to ``out`` SLVT, which shortens the dead
zone, and fitted all eight fin counts on the bench's charge decks (the
attempts note "Pump: net charge per reset overlap").

.. include:: porting_table.rst
   :start-after: .. begin switches
   :end-before: .. end switches

With the first switch set the net charge per overlap is 0.075, 0.135 and
0.105 fC at tt, ss and ff, outside the 0.05 fC budget at every corner, against
0.035, 0.043 and 0.033 fC for the present set. Its mismatch is slightly better
(0.30 against 0.38% at ss). The attempts note puts that down to the SLVT
switches to ``out``, which drop less than the LVT switches that the reference
branch steers through.

Charge-injection capacitors
---------------------------

The 65 nm design places MOS capacitors beside its switches, sized to their
gate-source capacitance, to take back the channel charge. Our pump has none
yet, and the open item ``pump_charge_injection_caps`` says so. Every MOS form
we tried first stopped the pump bench's operating point, because a BSIM-CMG
device with drain and source on one node leaves the solver an empty row. The
best form found later (four gate-driven dummies on ``out`` with their sources
returned through 1 kOhm and the down switches refitted) met the pump bench at
all three corners, but with it the pfd bench lost its operating point at tt,
so it was taken out again. Every form, with its figures and runs, is in the
attempts note "Pump: charge-injection compensation on the switch outputs".
Because neither the present cells nor any earlier form here carries these
devices, ``make porting`` has no run for them.

Smoothing capacitor
-------------------

The 65 nm design puts the smoothing capacitor straight on the buffer output.
Ours is 2 pF with 2 kOhm in series. In the reference branch the core's
replica node and output are one node, which is also the amplifier's
non-inverting input, so there the capacitor sits inside the source-gate loop.
The resistor puts a zero in that loop. This is not a headroom change, and the
repository does not record whether the plain capacitor was ever tried, so
both earlier forms below, the plain capacitor and none at all, are taken from
the reference design.

.. include:: porting_table.rst
   :start-after: .. begin smoothing
   :end-before: .. end smoothing

.. include:: porting_table.rst
   :start-after: .. begin no_smoothing
   :end-before: .. end no_smoothing

The DC figures are the same in all three forms. The plain capacitor gives the
largest net charge per overlap of the three, 0.055, 0.144 and 0.075 fC at tt,
ss and ff, against 0.045, 0.041 and 0.052 fC with no capacitor and 0.035,
0.043 and 0.033 fC with the resistor. Taken as it is, the 65 nm form would
break the charge budget at every corner. With the resistor the capacitor is
inside the budget everywhere and better than none at tt and ff.

Every change undone
-------------------

The last form undoes all of the above at once: equal eight-high stacks, LVT
input pairs in both amplifiers, the amplifier's first cut, the first switch
set and the plain smoothing capacitor.

.. include:: porting_table.rst
   :start-after: .. begin carried
   :end-before: .. end carried

With every change undone the pump still gives every figure, and its
mismatch stays inside 1% (0.15, 0.44 and 0.08% at tt, ss and ff). The net
charge per overlap is 0.066, 0.275 and 0.096 fC, five times the budget at ss,
and the buffer's gain at 0.25 V is 35.6, 31.0 and 34.3 dB. At ss most of the
charge comes from the up source and the switches, whose forms alone gave 0.172
and 0.135 fC.

What was not run
----------------

- The 65 nm design itself, for which there is no kit here.
- The mismatch run (``pump_mismatch_mc``), the crossings and the doubled wire
  on the earlier forms. Only the pump bench at tt, ss and ff was run.
- A separately biased cascode source and an earlier form of the front end.
  The front end came across as in the reference design, with LVT devices. Its
  drivers were cut to 3 fins for the net charge per overlap, not for
  headroom, as the cell's own comment records.
- The loop, pfd and osc benches on the earlier forms.
- A search for how often the gm deck lands on the false solution of the
  failure note "Pump bench: the gm deck reads a false solution at ff". In
  this run no form's gm deck landed on it.
