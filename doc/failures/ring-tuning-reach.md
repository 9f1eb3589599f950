# Band 16 could not sit at 4 GHz with the reach targets met

The first sizing aimed at band 16 near 4.0 GHz at tt with vctrl at 0.35 V and a local Kvco near 1.2 GHz/V, which is a tuning width of about 6% over 0.25 to 0.45 V. It could not meet the reach targets (band 0 at 0.45 V at least 5.3 GHz at ss, band 31 at 0.25 V at most 3.05 GHz at ff) together with 10% band overlap.

The cause is the corner spread. A bank-dominated band runs about 1.5 times faster at ff than at tt, because cfac moves the bank capacitors by 20% and the devices add the rest. With a linear binary bank, band 31 can never be slower than about 0.52 of band 16 at the same corner. Band 16 at 4 GHz at tt therefore puts band 31 at ff above 3.05 GHz for any unit capacitor. The relative band step at band 0 is also about twice as large at ss as at ff, so the narrow 6% band left gaps between the low bands at ss.

We kept the reach targets and the overlap, which the specification's rows rest on, and let band 16 fall where the bank puts it. Larger main devices add capacitance that cfac does not scale, which narrows the ratio of band steps between ss and ff. The tuning branch was widened to about 18% of frequency, which is a local Kvco of 2.9 GHz/V at band 16 and tt. The result is band 16 at 3.24 GHz at tt, with 4 GHz at 0.35 V near band 11. The loop filter and pump current must be set for the measured Kvco, not for 1.2 GHz/V.
