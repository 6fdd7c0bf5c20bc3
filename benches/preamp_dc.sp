sintrim preamplifier rest level against VBL
* The preamplifier alone with the loop closed (IN on AMPIN), fed by ideal
* bias currents at the bias block's nominal values.
.param vbl=0.55

* supplies
VDDA vdda_source 0 {vdd}
RDDA vdda_source vdda 2
CDDA vdda 0 20p

* bias lines: 0.2, 0.1 and 0.03 times IREF
IIBIN ib_in 0 100n
IIBCAS vdda ib_cas 50n
IIBKRUM ib_krum 0 15n
VVBL vbl 0 {vbl}
VINJ inj 0 0

XPRE in in inj pre vbl ib_in ib_cas ib_krum vdda 0 sintrim_preamp

.control
set num_threads=1
op
let offset_mv = abs(v(pre) - v(vbl)) * 1000
echo "pre_v = $&v(pre)"
echo "in_v = $&v(in)"
echo "offset_mv = $&offset_mv"
.endc
.end
