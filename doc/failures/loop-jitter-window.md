# Loop bench: the jitter window still held the closed run's start

The closed run starts 1.5 to 3 ps from its settled offset, and the injection pulls that in over a few cycles. With the jitter window on cycles 1 to 4, the decay alone gave a mean net pump charge of 0.038 fC a cycle at tt, over the gate of 0.037 fC, so no jitter was given there. With the first pump switch set it was also over the gate at ss and ff. The window now covers cycles 2 to 5, the step comes at cycle 6, and eleven cycles follow it, so the run has the same length. In CI the net charge was then 0.016 (tt), -0.037 (ss) and -0.007 fC (ff).
