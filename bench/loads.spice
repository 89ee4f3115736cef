* ----------------------------------------------------------------------------
* loads.spice    next stages of the tree's own outputs
* ----------------------------------------------------------------------------
* IOUT's load stays in each deck, because the compliance bench forces it.
* Each other output feeds its next stage through a 0 V meter. ISRC draws
* from the macro's own supply, so the supply bench subtracts its meter.

VMETER1  LOAD1 ISNK1 0
XLOAD1   SUP   LOAD1 bench_load
VMETER2  LOAD2 ISNK2 0
XLOAD2   SUP   LOAD2 bench_load
VMETER3  LOAD3 ISNK3 0
XLOAD3   SUP   LOAD3 bench_load
VMETERS  ISRC  LOADS 0
XLOADS   LOADS 0     bench_source_load
