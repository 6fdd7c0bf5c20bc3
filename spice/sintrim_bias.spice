* sintrim bias mirrors

* 50 nA NMOS unit
* A master ties C to D and G to M, so its stack sets the cascode gate and the lower drains sit at the gate voltage.
.subckt sintrim_bias_unitn D G C M VSSA
* W/L 2/3 holds VBL near 0.5 V at 50 nA
XL M G VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, weak inversion for a small saturation voltage
XC D C M VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sintrim_bias_unitn

* 8 nA NMOS unit, also the ITRIM mirror's
.subckt sintrim_bias_unitk D G C M VSSA
* long for about 3 % matching; about half the current density of the 50 nA unit
XL M G VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=7.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cascode at the density of the 50 nA unit
XC D C M VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sintrim_bias_unitk

* 10 nA PMOS unit
.subckt sintrim_bias_unitp D G VDDA
* wide for a low source-gate voltage at ss and cold, L=3 for the output resistance
XP D G VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sintrim_bias_unitp

.subckt sintrim_bias IREF ITRIM VBL IB_IN IB_CAS IB_KRUM IB_DISC IB_DAC VDDA VSSA

* mirror IREF, 10 x 50 nA
* VBL is the gate of this stack. IREF is exact, so only these ten lower devices set its mismatch.
XREF0 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF1 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF2 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF3 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF4 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF5 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF6 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF7 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF8 IREF VBL IREF VBL VSSA sintrim_bias_unitn
XREF9 IREF VBL IREF VBL VSSA sintrim_bias_unitn

* filter VBL
* MIM to VSSA, bottom plate on VSSA so it adds no parasitic to VBL
XCVBL VBL VSSA sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* sink the preamp input bias, 2 x 50 nA
XIN0 IB_IN VBL IREF IN_M VSSA sintrim_bias_unitn
XIN1 IB_IN VBL IREF IN_M VSSA sintrim_bias_unitn

* sink the discriminator bias, 2 x 50 nA
XDISC0 IB_DISC VBL IREF DISC_M VSSA sintrim_bias_unitn
XDISC1 IB_DISC VBL IREF DISC_M VSSA sintrim_bias_unitn

* feed the PMOS bank, 1 x 50 nA
XFEED PBIAS VBL IREF FEED_M VSSA sintrim_bias_unitn

* mirror the PMOS bank, 5 x 10 nA
XPM0 PBIAS PBIAS VDDA sintrim_bias_unitp
XPM1 PBIAS PBIAS VDDA sintrim_bias_unitp
XPM2 PBIAS PBIAS VDDA sintrim_bias_unitp
XPM3 PBIAS PBIAS VDDA sintrim_bias_unitp
XPM4 PBIAS PBIAS VDDA sintrim_bias_unitp

* source the cascode bias, 5 x 10 nA
XCAS0 IB_CAS PBIAS VDDA sintrim_bias_unitp
XCAS1 IB_CAS PBIAS VDDA sintrim_bias_unitp
XCAS2 IB_CAS PBIAS VDDA sintrim_bias_unitp
XCAS3 IB_CAS PBIAS VDDA sintrim_bias_unitp
XCAS4 IB_CAS PBIAS VDDA sintrim_bias_unitp

* feed the Krummenacher mirror, 4 x 10 nA
XKF0 KCAS PBIAS VDDA sintrim_bias_unitp
XKF1 KCAS PBIAS VDDA sintrim_bias_unitp
XKF2 KCAS PBIAS VDDA sintrim_bias_unitp
XKF3 KCAS PBIAS VDDA sintrim_bias_unitp

* mirror the Krummenacher feed, 5 x 8 nA
XKM0 KCAS KGATE KCAS KGATE VSSA sintrim_bias_unitk
XKM1 KCAS KGATE KCAS KGATE VSSA sintrim_bias_unitk
XKM2 KCAS KGATE KCAS KGATE VSSA sintrim_bias_unitk
XKM3 KCAS KGATE KCAS KGATE VSSA sintrim_bias_unitk
XKM4 KCAS KGATE KCAS KGATE VSSA sintrim_bias_unitk

* sink Ikrum, two 8 nA units (IREF x 1/10 x 4/5 x 2/5)
* 16 nA puts ToT at 16000 e- near 0.6 us on the extracted channel, the low end of the
* plan's 0.6 to 0.8 us, so that an Ikrum twice its value falls below 0.4 us (R25)
XKRUM0 IB_KRUM KGATE KCAS KRUM0_M VSSA sintrim_bias_unitk
XKRUM1 IB_KRUM KGATE KCAS KRUM1_M VSSA sintrim_bias_unitk

* mirror ITRIM
XTM ITRIM TGATE ITRIM TGATE VSSA sintrim_bias_unitk

* copy ITRIM into the PMOS pair
XTS PDAC TGATE ITRIM TS_M VSSA sintrim_bias_unitk

* source IB_DAC, 1:1
XPD PDAC PDAC VDDA sintrim_bias_unitp
XDAC IB_DAC PDAC VDDA sintrim_bias_unitp

* no capacitor on PDAC
* The diode gates hold PDAC to VDDA; a capacitor to VSSA would turn a VDDA step into a DAC current step.

.ends sintrim_bias
