# The transistor loop run does not fit a corner in 25 minutes

The macro holds about 900 BSIM-CMG devices once every block is transistors: the
injector alone has nine replica ring stages (230 devices), the divider with its
window 100, the pump with its reference branch 90 and the PFD 70. ngspice spends
almost all of its time evaluating the devices (about 8 to 15 us per device and
Newton iteration here, three to four iterations a step), so a step costs 30 to
47 ms. The loop bench needs a band search, an alignment probe, two or three
secant probes of seven reference cycles at 2 ps steps (14,600 steps each, 683 s
for the first one at tt) and then 25 reference cycles at 200 steps a VCO cycle
(about 80,000 steps). That is well over an hour at tt.

The steps cannot be longer. At 5 ps the runs stop with "timestep too small" as
soon as a tap buffer drives a real flop and edge gate, because its edges are
then about 2 ps long, so every loop deck caps the step at 2 ps.

We took the loop bench out of the sign-off configuration until the two-run form
of the specification exists (a settling run with a behavioural oscillator and
divider fitted at the corner, and ten reference cycles on transistors started in
lock). `make loop` runs the full transistor sequence at tt outside signoff. The
device count is the other lever: a shorter replica line in the injector and a
smaller PFD would roughly halve the cost of a step.

## Two-run form

The loop bench is back in the configuration in the specification's two-run form.
The settling run is the phase-domain model of `model/`, fitted at the corner from
the bench's own transistor runs, and started at the preset. The transistor part is
a band search on the ring alone (about 5 s a run at tt), one free-running run of the
macro, a first probe on the coarse cap, one or two probes at 1.25 ps and a closed
run of ten reference cycles at 1.25 ps. Starting from a settled operating point
removes the 20 ns of bias and pump settling from every run. A step costs 19 to 25
ms at tt.
