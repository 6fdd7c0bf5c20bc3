* sintrim charge preamplifier
.subckt sintrim_preamp IN AMPIN INJ OUT VBL IB_IN IB_CAS IB_KRUM VDDA VSSA

* input device
* wide and short: weak inversion at 1.8 uA, gate near a third of the 100 fF sensor
XM1 ND AMPIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=1.45 as=2.9 pd=10.9 ps=14.5

* cascode the input device's drain from a gate held to VSSA
* FOLD follows VDDA through the PMOS cascode, and the input device's 5 fF of overlap
* would carry that onto IN. ND follows CASG, which is filtered to VSSA. Low threshold
* leaves the input device some 0.2 V.
XMNC FOLD CASG ND VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6

* fold source, 21 fingers of the IB_IN diode's unit
* the kit's models are binned, so mirror ratios count unit fingers, never widths
* L 8 um puts the fold source nearer strong inversion, so less of its noise reaches FOLD
* 21 rather than 18: the input device's extra 0.3 uA speeds the rise by a fifth, which
* cuts both the input noise and the ballistic loss at 16 nA of Ikrum (note "Ikrum re-centred")
XM2D IB_IN IB_IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 FOLD FOLDG VDDA VDDA sky130_fd_pr__pfet_01v8 w=21 l=8 nf=21 ad=3.045 as=3.335 pd=27.06 ps=29.67

* filter the fold source's gate
* The mirror multiplies the IB_IN line's noise by 21, and it would dominate the noise at PRE.
* Five triode devices (about 0.6 MOhm at tt) and 3 pF put the pole near 80 kHz, below the shaping band.
XRF1 IB_IN VDDA RF1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF2 RF1 VDDA RF2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF3 RF2 VDDA RF3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF4 RF3 VDDA RF4 VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF5 RF4 VDDA FOLDG VSSA sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Accumulation-mode PMOS in its own well on FOLDG, gate on VDDA. It holds the fold source's
* source-gate voltage through a VDDA step, and stays near its full 3 pF at every corner.
XCFG FOLDG VDDA FOLDG FOLDG sky130_fd_pr__pfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58

* folded cascode
* L at the minimum: a longer cascode left the loop at 59 degrees at ff_hot
XM3 OUT VCASP FOLD VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sink, six fingers of the IB_CAS diode's unit, long for a low noise current
XM5D IB_CAS IB_CAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM5 OUT CASG VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=8 nf=6 ad=0.44 as=0.58 pd=4.74 ps=6.32

* filter the output sink's gate, which would carry the IB_CAS line's noise six times over
* Poly, about 360 kOhm: triode devices with their gates on VDDA coupled a VDDA step onto CASG.
XRC1 IB_CAS RC1 VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
XRC2 RC1 RC2 VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
XRC3 RC2 RC3 VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
XRC4 RC3 RC4 VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
XRC5 RC4 RC5 VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
XRC6 RC5 CASG VSSA sky130_fd_pr__res_high_po w=0.35 l=57.7
* 240 um2 in two devices, so that the row under the mirror stays within the block's height
XCCG VSSA CASG VSSA VSSA sky130_fd_pr__nfet_01v8 w=10.5 l=20 ad=3.045 as=3.045 pd=21.58 ps=21.58
XCCH VSSA CASG VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascode bias
* About 25 nA from two IB_CAS units in series, through a diode and a triode device at
* l=20, the longest the kit bins. With the short cascode the fold source keeps 0.36 V at ss_cold.
XM6A VCASP IB_CAS CASN VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM6B CASN IB_CAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM7A CASB VCASP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM7B VCASP VCASP CASB VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.5 pF, so the bias stack's noise stays below the shaping band
XCCP VDDA VCASP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Krummenacher tail, IB_KRUM turned into an NMOS sink, 1:1 twice
XMKD IB_KRUM IB_KRUM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM KRUM IB_KRUM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN KRUM KRUM VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKT KS KRUM VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the tail's noise reaches IN, so the mirror's gate is held by about 1 pF
XCKR VSSA KRUM VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Krummenacher pair
* 16 um2 each for about 1.2 mV of offset; a larger pair couples OUT into IN
* through its channel charge and takes the loop's phase margin below 55 degrees
XMKA IN VBL KS VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=1.16 as=1.74 pd=8.6 ps=12.9
XMKB KD OUT KS VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=1.16 as=1.74 pd=8.6 ps=12.9

* leakage mirror
* 192 um2 each for about 0.6 mV of offset
* Their own 384 um2 of gate over the VDDA well hold KD. A separate capacitor to VDDA
* in a well of its own on KD would add that well's capacitance to the substrate, which
* makes KD lag a VDDA step and puts the charge through the mirror onto IN.
XMPD KD KD VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=16 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMPL LC KD VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=16 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* cascode the mirror's drain off IN, gate on VSSA and body on its source, so that
* nothing on IN's side of it follows VDDA
XMPC IN VSSA LC LC sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold KD through an overload
* Once PRE is some 0.3 V above VBL the pair's common source turns XOD on, and XOX feeds
* about Ikrum/2 into KD, which is what the pair then takes from it beyond the diode's share.
XOD OVY KS VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOL OVY IB_KRUM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOS1 OVA IB_KRUM VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOS2 OVX IB_KRUM OVA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOX KD OVY OVX VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* Both gate filters start at VDDA with their PMOS off. SUZ pulls them down until the fold
* source and the leakage mirror both conduct and charge SUY, which then holds SUZ at VSSA.
XSU1 SUA FOLDG VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2 SUY KD SUA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUC SUY VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSUP SUZ SUY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUN SUZ SUY VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUF FOLDG SUZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUK KD SUZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback, injection and load capacitors, bottom plates on OUT, INJ and VSSA
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCI IN INJ sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* CL is small because a larger load lowers the pulsed gain more than the noise
XCL OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends
