* Estimated wire loads between the channel's blocks
* The wrapper stays free of ideal elements for LVS, so these loads reach the
* wrapper's inner nets by their flattened names (xch.NET). Only the configuration
* that simulates the wrapper as a schematic brings this file in.
CWPRE xch.pre 0 3f
CWREF xch.ref 0 2f
CWOUT out 0 4f
CWVBL vbl 0 3f
CWIBIN xch.ib_in 0 2f
CWIBCAS xch.ib_cas 0 2f
CWIBKRUM xch.ib_krum 0 2f
CWIBDISC xch.ib_disc 0 2f
CWIBDAC xch.ib_dac 0 2f
