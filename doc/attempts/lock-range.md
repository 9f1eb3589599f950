# Lock range against the drift before inj_en

Injection is enabled only after the tracking loop holds the ring within a tenth of
the lock range, so the lock range must be at least ten times the drift a reference
cycle that the model bench's cold start shows over the 16 cycles before `inj_en`.
The loop bench reads the lock range from its transistor probes as β times half the
pulse width. The drift of the landed design is 1.31 (tt), 0.72 (ss) and 1.59 ps (ff)
a cycle, so the lock range must reach 13.1, 7.2 and 15.9 ps.

## Why the injector alone cannot reach it

With β at most 0.45 and a pulse of one slot (T/8, 31.25 ps at 4 GHz), β times half
the pulse is at most 7.0 ps at 4 GHz. That is half of what tt and ff need, and just
under the 7.2 ps that ss needs with β at its ceiling. A wider pulse or a β above
0.45 would raise the lock range but moves the static-offset and jitter budgets the
other way, because every static offset enters the jitter as β times its size. The
row needs the drift before `inj_en` to come down (a longer `phase_ok` run or a
tighter tracking loop), and it stays listed until then.

## Attempts

| Attempt | tt | ss | ff | Run |
|---|---|---|---|---|
| landed injector | 9.42 ps (7.2 times the drift), β 0.596 | 4.70 ps (6.5 times), β 0.384 | 9.66 ps (6.1 times), β 0.552 | loop bench, CI run of 2026-12-22, schematic, 0.15 fF |
| drivers 12/4 fins (F6 in the attempts on injection strength) | | β 0.47, 27.5 ps pulse at band 4, so about 6.5 ps (9.0 times); 0.30 fF: β 0.46, 28.5 ps, about 6.5 ps | | pfd bench's band measurement with the priming edge, scratch, schematic |
| kept injector (F7) | 8.83 ps (6.7 times), β 0.490, 35.8 ps pulse, band 11 | 7.14 ps (9.99 times), β 0.442, 32.7 ps pulse, band 6 | not run | `signoff sim ... loop --corner tt` and `--corner ss`, schematic, 0.15 fF, outputs in `build/signoff/pulse_loop_{tt,ss}` |

At ss the kept injector comes within 0.1% of the ten times, and the closed run there gave 2.61 ps of deterministic jitter (2.20 ps landed) and 9.4% model error; at tt 3.01 ps (2.42 landed) and 14.8%. The drift figures are those of the landed model bench; the model bench was not run
again with the kept injector.
