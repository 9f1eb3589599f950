# PFD reset pulse twice too long

The first PFD took its reset from a NAND of both outputs through four inverters, and q could only fall after the arm latch had cleared. In lock both outputs stayed high for 64 ps at tt and 93 ps at ss, against the 25 ps that the pump and the overlap budget assume.

The fire gate now takes the reset as a third input, so the reset holds fire off and clears q and arm in parallel. The four inverters were removed, and the NAND itself drives the reset net. The reset still lasts until q has fallen, so it cannot be cut short. The lock pulse is now 33 ps at tt, 46 ps at ss and 25 ps at ff, still above the 25 ps target at tt and ss. Shrinking the reset NAND from 3/5 to 2/4 fins made it 1 ps longer, so the loop is close to its minimum with these gates.
