# refc drifting off the pulse centre across bands

With a plain NAND as the pulse gate, the undisturbed refc crossing sat 0.9 ps after the pulse centre at 5.0 GHz and 5.6 ps after it at 3.2 GHz.
The pulse centre lies half a replica delay plus the gate delay after q3, and the gate delay did not grow with the band capacitance as half a stage delay does.
We put a small capacitor bank on the gate output (pulse_n), switched by the same band bits.
A 0.3 fF unit overcorrected (5.8 to 8.9 ps before the centre), so the unit is 0.15 fF with a faster gate.
