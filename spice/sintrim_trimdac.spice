* sintrim trim DAC

* unit cell: one sink and its steering pair
.subckt sintrim_trimdac_unit VTH REF SEL SELB GATE VSSA
* steering pair, minimum size to keep charge injection small
XSR REF SEL SINK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSV VTH SELB SINK VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink, 4 um2 for about 5 % current matching
* The code is chosen from each pixel's own measured steps, so step mismatch costs little;
* the gate line must charge from 9.6 nA within the start-up time, which bounds the area.
XN1 SINK GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sintrim_trimdac_unit

* select inverter
* Long channels keep the leakage from VDDA low.
.subckt sintrim_trimdac_inv IN OUT VDDA VSSA
XP OUT IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sintrim_trimdac_inv

.subckt sintrim_trimdac VTH REF TRIM0 TRIM1 TRIM2 TRIM3 IB_DAC VDDA VSSA

* build the 100 kOhm step resistor
* Four segments of w=0.35 l=24.1 give 4 x 25 kOhm (325 ohm/sq on 0.33 um effective width, plus heads).
XR1 VTH R1 VSSA sky130_fd_pr__res_high_po w=0.35 l=24.1
XR2 R1 R2 VSSA sky130_fd_pr__res_high_po w=0.35 l=24.1
XR3 R2 R3 VSSA sky130_fd_pr__res_high_po w=0.35 l=24.1
XR4 R3 REF VSSA sky130_fd_pr__res_high_po w=0.35 l=24.1

* filter REF
* 200 fF puts the REF pole near 8 MHz, which cuts its kT/C noise and switching glitches and still settles in about 150 ns.
XCREF REF VSSA sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* mirror IB_DAC
* same device as the unit sinks, so each unit copies IB_DAC 1:1
XD1 IB_DAC IB_DAC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make the select complements
XI0 TRIM0 TRIM0B VDDA VSSA sintrim_trimdac_inv
XI1 TRIM1 TRIM1B VDDA VSSA sintrim_trimdac_inv
XI2 TRIM2 TRIM2B VDDA VSSA sintrim_trimdac_inv
XI3 TRIM3 TRIM3B VDDA VSSA sintrim_trimdac_inv

* steer bit 0, one unit
XU0 VTH REF TRIM0 TRIM0B IB_DAC VSSA sintrim_trimdac_unit

* steer bit 1, two units
XU1A VTH REF TRIM1 TRIM1B IB_DAC VSSA sintrim_trimdac_unit
XU1B VTH REF TRIM1 TRIM1B IB_DAC VSSA sintrim_trimdac_unit

* steer bit 2, four units
XU2A VTH REF TRIM2 TRIM2B IB_DAC VSSA sintrim_trimdac_unit
XU2B VTH REF TRIM2 TRIM2B IB_DAC VSSA sintrim_trimdac_unit
XU2C VTH REF TRIM2 TRIM2B IB_DAC VSSA sintrim_trimdac_unit
XU2D VTH REF TRIM2 TRIM2B IB_DAC VSSA sintrim_trimdac_unit

* steer bit 3, eight units
XU3A VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3B VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3C VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3D VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3E VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3F VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3G VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit
XU3H VTH REF TRIM3 TRIM3B IB_DAC VSSA sintrim_trimdac_unit

.ends sintrim_trimdac
