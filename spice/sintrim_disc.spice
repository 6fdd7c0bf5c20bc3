* sintrim discriminator
.subckt sintrim_disc INP INN OUT IB_DISC VDDA VSSA

* mirror IB_DISC into an NMOS reference
XMPB IB_DISC IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSR NREF IB_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR NREF NREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source the followers from long PMOS in strong inversion
* The follower's source-gate voltage moves by n UT per unit of relative current,
* so its source must match to about 1 %. Two devices in series draw about half
* the unit current into the long diode.
XMFR1 FREF NREF FRS VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR2 FRS NREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD FREF FREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP FP FREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMSN FN FREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input followers, each in a well of its own on its source
* The gate sees the channel's capacitance only as far as the source does not follow it,
* so PRE and REF carry a few fF where the pair below would put some 100 fF on them.
* Low threshold for headroom at ss_cold, 400 um2 a side for about 0.7 mV of offset.
XMF1 VSSA INP FP FP sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
XMF2 VSSA INN FN FN sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96

* first stage, NMOS pair into resistor loads
* 36 um2 a side, the size that the followers can drive within 10 ns
XMN1 A FP TAIL VSSA sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMN2 B FN TAIL VSSA sky130_fd_pr__nfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMNT TAIL NREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=2.03 as=2.32 pd=18.06 ps=20.64

* load the first stage, about 0.7 MOhm a side
XRA1 VDDA RA1 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA2 RA1 RA2 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA3 RA2 RA3 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA4 RA3 RA4 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA5 RA4 RA5 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA6 RA5 RA6 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA7 RA6 RA7 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA8 RA7 RA8 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA9 RA8 RA9 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA10 RA9 RA10 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA11 RA10 RA11 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA12 RA11 RA12 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA13 RA12 RA13 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA14 RA13 RA14 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA15 RA14 RA15 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRA16 RA15 A VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB1 VDDA RB1 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB2 RB1 RB2 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB3 RB2 RB3 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB4 RB3 RB4 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB5 RB4 RB5 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB6 RB5 RB6 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB7 RB6 RB7 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB8 RB7 RB8 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB9 RB8 RB9 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB10 RB9 RB10 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB11 RB10 RB11 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB12 RB11 RB12 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB13 RB12 RB13 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB14 RB13 RB14 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB15 RB14 RB15 VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5
XRB16 RB15 B VSSA sky130_fd_pr__res_high_po w=0.35 l=43.5

* second stage, NMOS pair into mirrors that swing Z from rail to rail
* Low-threshold PMOS mirrors, because A and B rest only about 0.3 V below VDDA.
XMN3 D3 A TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 D4 B TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL2 NREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMP3D D3 D3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3M E D3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4D D4 D4 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4M Z D4 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNE E E VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNZ Z E VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer
XMNI1 N1 Z VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 N1 Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI2 OUT N1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPI2 OUT N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
