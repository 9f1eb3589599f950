# Lane 0 set by the injection short

The deterministic jitter was 4.3 to 4.4 ps at tt and ff in CI, and nearly all of it
was one edge a reference cycle. ph0's rising edge at the injected crossing came 3.4 ps
early against the line through the other fifteen edges of its cycle (the loop bench's
closed run at tt on commit b580513), and ph4's falling edge 3.5 ps, while ph1 to ph7
gave 0.9 ps peak to peak, which is the ring's drift between pulses.

## Cause

Lanes 0 and 4 compared rph0 with rph4, the pair that the injection switch shorts.
A copy of the closed deck at tt with the ring nodes recorded shows the short pulling
the pair together from the start of the pulse, so their differential crosses 3.8 ps
early. After the pulse the waveform rejoins the undisturbed one within 20 ps. Ring
stage 1 integrates through the pulse, and its crossing sits on the line.

## Fix

Every lane now reads a lane front end, a half-size copy of the ring stage that drives
its phase, fed by the same pair and biased and banked like it (`cells/lane_front.sp`).
Its crossing comes a stage delay after its inputs, after the pulse, as ring stage 1's
does. The dummy stage carries the same front end on `refc` and `refcn`, and each
replica node of the pulse branch carries a front-end input, so that `refc` stays on
the pulse centre. The figures are in the loop bench's log, which now prints each
lane's TIE and the offset of the edge at the injected crossing. The forms tried on
the way are in `doc/attempts/lane-jitter.md`.
