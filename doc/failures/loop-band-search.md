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

## Fixed

The difference came from the start-up, not from the macro. With both decks started
from an operating point that already has the bias and the pump settled (ph3 and ph4
set by `.ic`), the macro runs at 3.1536 GHz and the ring alone at 3.1552 GHz for
band 16 at 0.35 V at tt. At band 11 and 367.8 mV the macro runs 0.09% below the
ring's fit. The loop bench searches the band on the ring alone, then scales its
frequency fit by one free-running run of the macro.
