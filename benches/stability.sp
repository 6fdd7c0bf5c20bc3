sintrim preamplifier loop gain by Tian's method at AMPIN
.include benches/sources.spice
.param probe_v=0 probe_i=0

* the channel with the loop broken between IN and the input gate
* It is named XCH with the wrapper's inner nets, so the wire loads reach it too.
.subckt sintrim_channel_open IN AMPIN INJ VTH IREF ITRIM TRIM0 TRIM1 TRIM2 TRIM3 OUT VBL VDDA VSSA
XPRE IN AMPIN INJ PRE VBL IB_IN IB_CAS IB_KRUM VDDA VSSA sintrim_preamp
XDISC PRE REF OUT IB_DISC VDDA VSSA sintrim_disc
XDAC VTH REF TRIM0 TRIM1 TRIM2 TRIM3 IB_DAC VDDA VSSA sintrim_trimdac
XBIAS IREF ITRIM VBL IB_IN IB_CAS IB_KRUM IB_DISC IB_DAC VDDA VSSA sintrim_bias
.ends
XCH in ampin inj vth iref itrim trim0 trim1 trim2 trim3 out vbl vdda 0 sintrim_channel_open

* probe: series source with + on the IN side, shunt current into the IN side
VPROBE probe ampin dc 0 ac {probe_v}
VJOIN probe in 0
IPROBE 0 probe dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection, then current injection
alterparam probe_v = 1
alterparam probe_i = 0
reset
ac dec 20 0.1 1g
wrdata stability_v.txt v(probe) i(vprobe)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 20 0.1 1g
wrdata stability_i.txt v(probe) i(vprobe)
.endc
.end
