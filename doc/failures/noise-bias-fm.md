# Random jitter: nbias noise dominates

The noise bench's estimate of random jitter (schematic, runs `noise_helper_tt`, `noise_helper_ss` and `noise_helper_ff` on the bias of commit 4e8f2f1) is 1.69 ps at tt, 2.72 ps at ss and 1.22 ps at ff. Every corner meets the 3.5 ps limit, and ss misses the 2.5 ps stretch. At every corner 93% of the variance comes from the bias. Before that commit widened the bias four times, the same bench gave 3.29, 5.30 and 2.37 ps with 98% from the bias, so ss missed the limit.

The nbias node carries white noise of 3.2e-16 V^2/Hz at tt (18 nV/√Hz) and 5.4e-16 V^2/Hz at ss, flat from about 300 kHz to 1 GHz. Most of it comes from the beta multiplier's core devices (Mp2, Mn1, Mp1), the output mirror Mpo and the nbias diode. The node's pole with the ring on it lies near 2 GHz. The ring's frequency moves by 10.6 to 11.9 GHz/V of nbias, three times its Kvco, because every stage's fixed footer mirrors nbias. At tt that frequency noise is 14 times the ring's own white phase-rate noise. Injection removes phase noise only below its corner of 24 to 34 MHz, and the part near the reference frequency and its harmonics folds down into the band, so the bias alone puts the output near -108 dBc/Hz from 300 kHz to 20 MHz at tt. Without the bias term the estimate would be 0.45 ps at tt, 0.74 ps at ss and 0.32 ps at ff.

Filtering the ring's own nbias mends it. We reran the bench's shaping offline on its own spectra with a single pole on nbias (the filter resistor's own noise left out). A pole at 10 MHz gives 0.87, 1.53 and 0.63 ps at tt, ss and ff, and a pole at 3 MHz gives 0.62, 1.07 and 0.45 ps. An RC like the injector's (20 kΩ into about 2.5 pF of MOS capacitance) gives 3 MHz, and the cap would also hold the ripple the footers put on nbias. A lower sensitivity, with less of the stage current in the fixed footer, would help in proportion.

The ring now takes nbias through its own low-pass (10 kohm into 5 pF, with the bias's own 2.5 kohm a corner of 2.5 MHz at tt), and the noise bench counts the filter resistor as a source of its own. The bench then gives 0.65 ps at tt, 1.02 ps at ss and 0.55 ps at ff (schematic, 0.15 fF wire, runs `noise_tt`, `noise_ss` and `noise_ff`). The bias and the resistor give 54%, 48% and 65% of the variance.
