# nbias filter too slow for the bias wait

The first nbias filter was 5 kohm into 10 pF, with the resistor shorted by preset. A transistor start-up run at ss (R and C 20% high; bias, pump, injector and the held ring, preset high) put the filtered nbias within 66 uV of its final value, a tenth of a band-search count, 314 ns after ring_en. Shorting the resistor did not help as much as expected, because the bias charges the cap through its own output resistance, about 3 kohm at ss (a 36 ns tail after 70 ns of slewing at 40 uA).
A wait sized for that at 300 MHz is about 128 cycles, which is 640 ns at 200 MHz. The controller's stand-in case at 200 MHz already locks 2.48 us after reset, so it would miss its 3 us check.
We halved the cap to 5 pF and doubled the resistor to 10 kohm. The corner moves from 2.1 to 2.5 MHz at tt, and the resistor's 4kTR rises from a quarter to half of the bias noise, but the folded noise goes as the noise times the corner squared, so it grows by less than a factor of two. The same run, now in the model bench, settles in 123 ns at tt, 173 ns at ss and 83 ns at ff, and the wait is 64 cycles (213 ns at 300 MHz). The stand-in case at 200 MHz locks at 2.72 us.

The first start-up runs stopped on a time step too small at node ring_en, at the middle of a 0.3 ns or 1 ns ring_en edge at tt and ff. Each of bias, pump, injector and ring alone ran, and so did the set with ring_en rising over 20 ns. The model bench's start-up run uses the 20 ns ramp and reads the settling from the ramp's start.

The same start-up outside the benches, with the settling read to 66 uV: with preset held low, so that the resistor is never shorted, it takes 704 ns at ss. At ff with R and C 20% high it takes 143 ns, and at ss at -40 C 201 ns, which leaves the least margin to the 213 ns wait at 300 MHz.
