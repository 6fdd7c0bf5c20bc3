* sintrim testbench supplies and chip-wide references
.param iref=0.5u itrim=9.6n vth=0.72

* supplies; benches alter the PWL to ramp them
VDDA vdda_source 0 pwl(0 {vdd} 1 {vdd})
RDDA vdda_source vdda 2
CDDA vdda 0 20p
VDVDD dvdd_source 0 pwl(0 {dvdd} 1 {dvdd})
RDVDD dvdd_source dvdd 2
CDVDD dvdd 0 5p

* chip-wide references, each with its source impedance
IIREF vdda iref {iref}
RIREF vdda iref 1g
IITRIM vdda itrim {itrim}
RITRIM vdda itrim 100g
VVTH vth_source 0 pwl(0 {vth} 1 {vth})
RVTH vth_source vth 2k
CVTH vth 0 200f
