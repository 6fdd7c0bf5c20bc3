sintrim bias copies against their ratios
* The bias block alone, each output into the input device of the block it
* feeds (sizes as in the preamplifier, discriminator and trim DAC).
.param iref=0.5u itrim=9.6n

* supplies
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 2
CDDA vdda 0 20p

* chip-wide references, each with its source impedance
IIREF vdda iref {iref}
RIREF vdda iref 1g
IITRIM vdda itrim {itrim}
RITRIM vdda itrim 100g

XBIAS iref itrim vbl ib_in ib_cas ib_krum ib_disc ib_dac vdda 0 sintrim_bias

* next-stage inputs, each read through a zero-volt source
VMIN ib_in in_load 0
XLIN in_load in_load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMCAS cas_load ib_cas 0
XLCAS cas_load cas_load 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
VMKRUM ib_krum krum_load 0
XLKRUM krum_load krum_load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMDISC ib_disc disc_load 0
XLDISC disc_load disc_load vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMDAC dac_load ib_dac 0
XLDAC dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op

* each copy against its ratio to IREF or ITRIM
let in_na = abs(i(vmin)) * 1e9
let disc_na = abs(i(vmdisc)) * 1e9
let cas_na = abs(i(vmcas)) * 1e9
let krum_na = abs(i(vmkrum)) * 1e9
let dac_na = abs(i(vmdac)) * 1e9
let iref_na = 500
let itrim_na = 9.6
let ratio_in = in_na / (0.2 * iref_na)
let ratio_disc = disc_na / (0.2 * iref_na)
let ratio_cas = cas_na / (0.1 * iref_na)
* Ikrum is IREF x 1/10 x 4/5 x 2/5
let ratio_krum = krum_na / (iref_na / 31.25)
let ratio_dac = dac_na / itrim_na
let errors = vector(5)
let errors[0] = abs(ratio_in - 1) * 100
let errors[1] = abs(ratio_disc - 1) * 100
let errors[2] = abs(ratio_cas - 1) * 100
let errors[3] = abs(ratio_krum - 1) * 100
let errors[4] = abs(ratio_dac - 1) * 100
let worst = vecmax(errors)
echo "ib_in_na = $&in_na"
echo "ib_disc_na = $&disc_na"
echo "ib_cas_na = $&cas_na"
echo "ib_krum_na = $&krum_na"
echo "ib_dac_na = $&dac_na"
echo "vbl_v = $&v(vbl)"
echo "ratio_error_pct = $&worst"
.endc
.end
