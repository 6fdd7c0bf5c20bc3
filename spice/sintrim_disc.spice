* sintrim discriminator
* Two linear gain stages and a rail-to-rail output. The first stage has resistive
* loads, so it stays linear at rest (8 mV below the trip gives about 80 mV between
* A and B) and recovers from an overload within its R*C; the second stage turns
* A, B into a single-ended swing at Z, and two inverters drive OUT.
.subckt sintrim_disc INP INN OUT IB_DISC VDDA VSSA

* mirror IB_DISC: twelve units for the input tail, six for the second stage,
* one for the first stage's sink bias
XMPB IB_DISC IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT TAIL IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XMPS TAIL2 IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
XMPN NB IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink bias
XMNB NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, the first cut's size (48 um2 each, 1.6 mV between the two, 127 fF at PRE);
* a larger pair lowers the offset but costs the preamplifier's phase margin
XMP1 P1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=3.48 ps=20.06
XMP2 P2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=3.48 ps=20.06

* cascodes with their gates on VSSA keep the pair's drain capacitance off A and B
XMC1 A VSSA P1 P1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 B VSSA P2 P2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first-stage loads, about 1 MOhm a side on 2 kOhm/sq poly, gain near 11.
* Resistors match far better than diode loads of the same capacitance. Each
* segment has its r0 end toward VSSA: the other way round, the model's voltage
* coefficient overflows in the first Newton steps of the channel's operating
* point at ff_hot.
XRA1 RA1 A VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA2 RA2 RA1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA3 RA3 RA2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRA4 VSSA RA3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB1 RB1 B VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB2 RB2 RB1 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB3 RB3 RB2 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36
XRB4 VSSA RB3 VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=36

* clamps: when INN is far above INP (VTH at its default while a bench measures
* the gain) all the tail current flows into A; a PMOS from A with its gate on VSSA
* holds A below the pair's drain, so that the pair device on PRE stays saturated and
* PRE's load does not depend on the sample's mismatch
XMK1 VSSA VSSA A A sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 VSSA VSSA B B sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinks take a third of each side's current out of the resistors, so that A and B
* sit near 0.5 V and leave the second stage's tail its headroom at ss_cold
XMS1 A NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16
XMS2 B NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 nf=2 ad=0.145 as=0.29 pd=0.58 ps=2.16

* second stage: PMOS pair at A, B into an NMOS mirror; Z rests near VSSA, so the
* first inverter draws no crowbar current at rest. Small devices keep A and B fast;
* their offset, divided by the first stage's gain, is the largest after the pair's.
XMP3 Z A TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 D B TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 D D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Z D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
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
