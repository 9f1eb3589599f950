# The injector's first edge is slow

In the first probe of the new loop bench, the gated reference came 178.5 ps after
the reference source's first edge and 159.9 ps after every later one. The first
injection pulse was 39 ps wide against 31 to 32 ps afterwards. That pulse moved
the ring by about 17 ps for an 8 ps error, so the first cycle looked like a beta
above 1, and the beta fit read 0.98.

The replica stages start from their DC state. The first edge meets foot and keeper
nodes that have not yet seen a switching cycle, and one cycle of the reference is
enough to bring them to their running state (159.9 to 160.0 ps from the second
edge on).

The loop bench now leads every macro run with one reference edge before the
edges that count, and takes the path delay for the alignment from the second edge
of its alignment run. With injection on, `inj_en` rises half a period after the
lead-in edge, so the first pulse already has the running delay. The controller
must do the same in the product: it enables injection only after the reference
has been running, which its sequence already does.
