* sintrim block testbenches for the model's parameters
* Each block sits in a bench of its own, fed through real source impedances and
* loaded by its next stage. The model bench sets the bias lines of the preamp,
* discriminator and trim DAC benches to what the bias bench delivers.
.lib supplies
.param iref=0.5u itrim=9.6n ib_in=100n ib_cas=50n ib_krum=16n ib_disc=100n ib_dac=9.6n
.param vbl=0.5 ref_pre=0.51 ref_disc=0.51 vth=0.72

* supplies
VDDA vdda_source 0 pwl(0 {vdd} 1 {vdd})
RDDA vdda_source vdda 2
CDDA vdda 0 20p
VDVDD dvdd_source 0 pwl(0 {dvdd} 1 {dvdd})
RDVDD dvdd_source dvdd 2
CDVDD dvdd 0 5p
.endl supplies

.lib bias
* bias block, each output into the diode that takes it in its block
IBIREF vdda b_iref {iref}
RBIREF vdda b_iref 1g
IBITRIM vdda b_itrim {itrim}
RBITRIM vdda b_itrim 100g
XBIAS b_iref b_itrim vbl b_ib_in b_ib_cas b_ib_krum b_ib_disc b_ib_dac vdda 0 sintrim_bias
VBMIN b_in_diode b_ib_in 0
XBDIN b_in_diode b_in_diode vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBMCAS b_ib_cas b_cas_diode 0
XBDCAS b_cas_diode b_cas_diode 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
VBMKRUM b_krum_diode b_ib_krum 0
XBDKRUM b_krum_diode b_krum_diode vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBMDISC b_disc_diode b_ib_disc 0
XBDDISC b_disc_diode b_disc_diode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VBMDAC b_ib_dac b_dac_diode 0
XBDDAC b_dac_diode b_dac_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC, VTH through its column line, loaded by a discriminator
ITDAC vdda t_ib_dac {ib_dac}
RTDAC vdda t_ib_dac 100g
VTVTH t_vth_source 0 {vth}
RTVTH t_vth_source t_vth 2k
CTVTH t_vth 0 200f
VTTRIM0 t_trim0_source 0 0
VTTRIM1 t_trim1_source 0 0
VTTRIM2 t_trim2_source 0 0
VTTRIM3 t_trim3_source 0 0
RTTRIM0 t_trim0_source t_trim0 1k
RTTRIM1 t_trim1_source t_trim1 1k
RTTRIM2 t_trim2_source t_trim2 1k
RTTRIM3 t_trim3_source t_trim3 1k
XDAC t_vth t_ref t_trim0 t_trim1 t_trim2 t_trim3 t_ib_dac vdda 0 sintrim_trimdac
ITDISC t_ib_disc 0 {ib_disc}
RTDISC t_ib_disc 0 100g
VTPRE t_pre_source 0 {vth - 0.2}
RTPRE t_pre_source t_pre 10k
XTDISC t_pre t_ref t_out t_ib_disc vdda 0 sintrim_disc
CTOUT t_out 0 5f
.endl bias

.lib preamp
* preamplifier with the sensor, fed through Cinj, loaded by a discriminator
IPIN p_ib_in 0 {ib_in}
RPIN p_ib_in 0 100g
IPCAS vdda p_ib_cas {ib_cas}
RPCAS vdda p_ib_cas 100g
IPKRUM p_ib_krum 0 {ib_krum}
RPKRUM p_ib_krum 0 100g
VPVBL p_vbl_source 0 {vbl}
RPVBL p_vbl_source p_vbl 10k
CPVBL p_vbl 0 1p
VPINJ p_inj_source 0 pulse(0.9 0.9 100n 2n 2n 1 2)
RPINJ p_inj_source p_inj 1k
CPSENSOR p_in 0 100f
XPRE p_in p_in p_inj p_pre p_vbl p_ib_in p_ib_cas p_ib_krum vdda 0 sintrim_preamp
* holds for the injection capacitance, raised to 1 uF for its AC run alone
CPHOLDIN p_in p_hold_in 1e-21
VPHOLDIN p_hold_in 0 0
CPHOLDPRE p_pre p_hold_pre 1e-21
VPHOLDPRE p_hold_pre 0 0
CPWPRE p_pre 0 3f
IPDISC p_ib_disc 0 {ib_disc}
RPDISC p_ib_disc 0 100g
VPREF p_ref_source 0 {ref_pre}
RPREF p_ref_source p_ref 100k
CPREF p_ref 0 200f
XPDISC p_pre p_ref p_out p_ib_disc vdda 0 sintrim_disc
CPOUT p_out 0 5f
.endl preamp

.lib disc
* discriminator alone, INP through the preamplifier's output impedance
IDDISC d_ib_disc 0 {ib_disc}
RDDISC d_ib_disc 0 100g
VDREF d_ref_source 0 {ref_disc}
RDREF d_ref_source d_ref 100k
CDREF d_ref 0 200f
VDPRE d_pre_source 0 pwl(0 {ref_disc - 0.006} 1 {ref_disc - 0.006})
RDPRE d_pre_source d_pre 1k
XDISC d_pre d_ref d_out d_ib_disc vdda 0 sintrim_disc
CDOUT d_out 0 5f
.endl disc
