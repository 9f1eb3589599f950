* Start-up hold on one ring node
.subckt ring_start vdd en out

* pulls out high while en is low, strong enough to beat a keeper and a starved pull-down
Mhold out en vdd vdd pmos_slvt l=20n nfin=48
.ends ring_start
