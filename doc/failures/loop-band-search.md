# The ring alone runs faster than the ring in the macro

The loop bench first picked the band from a deck holding only the bias block,
the ring and its lane and tap buffers. At tt that deck gave 3.16 GHz for band 16
at vmid, while the whole macro gave 2.60 GHz for the same band and vctrl. The
first equilibrium probe started from the ring-only Kvco guess and found the
feedback edge drifting by 8 to 24 ps a reference cycle after injection was on,
so the ring had not locked to the injection within six reference cycles.

The DC bias point is the same in both decks (nbias 327.5 mV with and without the
pump's gates on it), so the difference is dynamic. The cause has not been found
yet. Ripple coupled onto nbias by the injector's nine replica stages and the
divider is one candidate. Until it is settled, the band search has to run on
the macro itself, which costs about two minutes a band at tt instead of ten
seconds.
