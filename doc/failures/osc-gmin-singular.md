# Osc bench: singular-matrix warnings inside gmin stepping

Every run of the osc sweep starts from an operating point, which ngspice finds by dynamic gmin stepping (`noopiter`). In CI on 2026-12-22 the sweep printed "singular matrix" at tt with the pump's first switch set (at `xcp.upi`), and at ss and ff with a refitted switch set (at `xtap2.mid` and `n.xtap2.nmp2#di`). Each warning came inside the operating-point search, and the transient that followed ran normally. At ss and ff dynamic gmin stepping backed off and completed. At tt it failed, true gmin stepping failed too, and source stepping then completed. These methods try steps where the matrix may not factor and then back off or move on, so the warnings are steps the search recovered from. Changing the shunt or dropping `noopiter` only moved the warning to another corner.

The benches' log check used to stop on every singular-matrix line. It now takes one that falls inside an operating-point search that completes, by gmin or source stepping, as recovered, and prints a note with the node. A singular matrix anywhere else still fails the run, and so does one in a search that never completes.
