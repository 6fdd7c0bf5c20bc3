* sintrim discriminator
.subckt sintrim_disc INP INN OUT IB_DISC VDDA VSSA

* mirror IB_DISC into the two tails and the sink bias
XMPB IB_DISC IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT TAIL IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XMPS TAIL2 IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
XMPN NB IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* make the sink bias
XMNB NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* The first cut's size. A larger pair lowers the offset but loads PRE and costs
* the preamplifier's phase margin (54.7 deg at ff_hot with 64 um2 at l=1).
XMP1 P1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=3.48 ps=20.06
XMP2 P2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=3.48 ps=20.06

* keep the pair's drain capacitance off A and B
XMC1 A VSSA P1 P1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 B VSSA P2 P2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the first stage, about 1 MOhm a side
* Resistors stay linear at rest and match far better than diode loads of the same
* capacitance. Each segment has its r0 end toward VSSA; the other way round, the
* model's voltage coefficient overflows in the channel's first Newton steps at ff_hot.
XRA1 RA1 A VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA2 RA2 RA1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA3 RA3 RA2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA4 VSSA RA3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB1 RB1 B VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB2 RB2 RB1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB3 RB3 RB2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB4 VSSA RB3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36

* take a third of each side's current around the resistors
* This keeps A and B near 0.5 V, so that the second stage's tail has headroom at ss_cold.
XMS1 A NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16
XMS2 B NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16

* clamp A and B
* With VTH far above PRE the whole tail flows into A. Below a PMOS threshold the
* pair device on PRE stays saturated, so PRE's load and the gain that the benches
* measure do not depend on the sample's mismatch.
XMK1 VSSA VSSA A A sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 VSSA VSSA B B sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, into a mirror
* Z rests near VSSA, so the first inverter draws no current at rest.
XMP3 Z A TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 D B TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 D D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Z D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer
XMNI1 N1 Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 N1 Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI2 OUT N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPI2 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wire loads, estimated
CWP1 P1 VSSA 2f
CWP2 P2 VSSA 2f
CWA A VSSA 1f
CWB B VSSA 1f
CWZ Z VSSA 1f
CWD D VSSA 1f
CWN1 N1 VSSA 0.5f
.ends
