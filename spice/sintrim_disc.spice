* sintrim discriminator
.subckt sintrim_disc INP INN OUT IB_DISC VDDA VSSA

* mirror IB_DISC into the two tails
XMPB IB_DISC IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT TAIL IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XMPS TAIL2 IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32

* input pair
* 48 um2 a side, for less threshold spread. Its gate is most of PRE's load, so
* the size also sets PRE's rise (note "Ikrum re-centred").
XMP1 P1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=4.64 ps=17.22
XMP2 P2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=4.64 ps=17.22

* keep the pair's drain capacitance off A and B
XMC1 A VSSA P1 P1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 B VSSA P2 P2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the first stage, about 0.7 MOhm a side
* Resistors stay linear at rest and match far better than diode loads of the same
* capacitance. On high-resistance poly the load's own capacitance grows with the
* square of its value, so 1 MOhm slowed the trailing edge by 14 ns; 0.7 MOhm
* carries the whole side current with A and B near 0.45 V and needs no sink.
XRA1 RA1 A VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA2 RA2 RA1 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA3 RA3 RA2 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA4 RA4 RA3 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA5 RA5 RA4 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA6 RA6 RA5 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA7 RA7 RA6 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA8 RA8 RA7 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA9 RA9 RA8 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA10 RA10 RA9 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA11 RA11 RA10 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA12 RA12 RA11 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA13 RA13 RA12 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA14 RA14 RA13 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA15 RA15 RA14 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA16 VSSA RA15 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB1 RB1 B VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB2 RB2 RB1 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB3 RB3 RB2 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB4 RB4 RB3 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB5 RB5 RB4 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB6 RB6 RB5 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB7 RB7 RB6 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB8 RB8 RB7 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB9 RB9 RB8 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB10 RB10 RB9 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB11 RB11 RB10 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB12 RB12 RB11 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB13 RB13 RB12 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB14 RB14 RB13 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB15 RB15 RB14 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB16 VSSA RB15 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5

* clamp A and B
* With VTH far above PRE the whole tail flows into A. Below a PMOS threshold the
* pair device on PRE stays saturated, so PRE's load and the gain that the benches
* measure do not depend on the sample's mismatch.
XMK1 VSSA VSSA A A sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 VSSA VSSA B B sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, into a mirror
* Z rests near VSSA, so the first inverter draws no current at rest.
* 2 um2 each: at 1 um2 this pair's offset, through the first stage's gain, was a
* third of the discriminator's; the extra gate load on A and B costs about 2 ns.
XMP3 Z A TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 D B TAIL2 TAIL2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 D D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 Z D VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer
XMNI1 N1 Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 N1 Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI2 OUT N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPI2 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
