# Transistor loop at 200 and 300 MHz

The loop bench runs the whole macro on transistors, holds vctrl while its probes
find the equilibrium, then closes the loop and steps the reference by 20 ps. With
`make loop-ends` it runs with the reference at 200 and 300 MHz at tt, ss and ff,
on the schematic at 0.15 fF. Every run below is one of those, through
`signoff sim ... loop --corner C` with GIGAINJECT_REF_MHZ set.

## Deterministic jitter at 200 MHz

The run at 200 MHz at tt locks (band 15, β 0.544, lock range 11.82 ps a cycle
against a drift of -0.94 ps a cycle at the equilibrium, static offset 0.43 ps,
net charge -0.011 fC a cycle, model error 19.25%), but its deterministic jitter
is 5.058 ps against the 5 ps row.

| Attempt | Run | dj_pp_ps | Notes |
|---|---|---|---|
| 1 | loop bench, 200 MHz, tt, 0.15 fF, schematic | 5.058 | every reference cycle counts 16 VCO cycles; offsets 0.39 to 0.58 ps over the jitter window |
| 1 | loop bench, 200 MHz, ff, 0.15 fF, schematic | 5.500 | band 28, β 0.514, lock range 11.84 ps a cycle against a drift of 0.16 ps, static offset 0.55 ps, model error 18.73%; run after the alignment run's 1 ps retry was added |

One run was made at each corner. The four other runs (300 MHz at tt, ss and ff,
200 MHz at ss) give 1.92 to 3.87 ps. Both misses come with the longest reference period, where the ring
runs 5 ns between injections against 3.3 ns at 300 MHz.
The share of the injection's correction against that of the phase spacing was
not separated, and no change was tried.

## After the lane front ends

`make loop-ends` ran again on the cells with the lane front ends: the 200 MHz runs and
the model runs on commit a18858b, the three loop runs at 300 MHz again on f16ab57
after their first try stopped on the model's trace
(`doc/failures/model-trace-digits.md`); the cells are the same in both
(`doc/loop_ends.txt`, schematic, 0.15 fF, 2026-12-24). The transistor loop locks in
all six runs.

| Reference | Corner | dj_pp_ps | lane_jitter_ps | model_err_pct | beta |
|---|---|---|---|---|---|
| 200 MHz | tt | 1.724 | 1.724 | 4.23 | 0.570 |
| 200 MHz | ss | 0.523 | 0.543 | 17.80 | 0.648 |
| 200 MHz | ff | 1.800 | 1.800 | 7.51 | 0.496 |
| 300 MHz | tt | 1.385 | 1.385 | 10.04 | 0.620 |
| 300 MHz | ss | 0.859 | 0.860 | **21.04** | 0.688 |
| 300 MHz | ff | 1.474 | 1.474 | 16.25 | 0.618 |

The misses of deterministic jitter at 200 MHz are gone: the injected edge that set
them no longer reaches a lane (`doc/attempts/lane-jitter.md`). One row misses:
model_agreement at 300 MHz at ss, 21.04% against 20.

### Where the model misses at 300 MHz at ss

The run's responses to the 20 ps step, transistor and model, cycle by cycle:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistor, ps | -17.62 | -12.61 | -6.32 | -1.48 | 1.03 | 2.03 | 2.36 | 2.40 | 2.35 |
| model, ps | -17.23 | -9.22 | -2.12 | 0.14 | 0.79 | 0.95 | 0.96 | 0.94 | 0.91 |

The figure is set at cycle 2 (4.20 ps of the step). The transistor's first
correction is 5.0 ps where the model's is 8.0 ps, and after it the transistor
settles 2.35 ps above its baseline where the model settles 0.9 ps above. At tt and
ff at 300 MHz the first corrections are 7.9 and 8.3 ps against the model's 9.9 and
11.8, and the errors stay at 10.0 and 16.3%. At 300 MHz at ss the ring runs at 4.8
GHz in band 1 with a 32.9 ps pulse, 9.21 ps of it ahead of the sampled ring edge at
the injection null (the bench's model fit line). Whether the weaker first correction
comes from how much of the pulse acts on a ring that far off, or from the pump's
kick, was not separated. This is one run; nothing has been tried on it, and
`loop_plan_ends` stays in `signoff/pending` with this figure.
