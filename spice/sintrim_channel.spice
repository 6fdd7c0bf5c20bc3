* sintrim channel
.subckt sintrim_channel IN INJ VTH IREF ITRIM TRIM0 TRIM1 TRIM2 TRIM3 OUT VBL VDDA VSSA

* blocks
XPRE IN IN INJ PRE VBL IB_IN IB_CAS IB_KRUM VDDA VSSA sintrim_preamp
XDISC PRE REF OUT IB_DISC VDDA VSSA sintrim_disc
XDAC VTH REF TRIM0 TRIM1 TRIM2 TRIM3 IB_DAC VDDA VSSA sintrim_trimdac
XBIAS IREF ITRIM VBL IB_IN IB_CAS IB_KRUM IB_DISC IB_DAC VDDA VSSA sintrim_bias

.ends
