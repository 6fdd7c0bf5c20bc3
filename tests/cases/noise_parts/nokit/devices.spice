* Stand-in devices for the noise contributor tests, wrapped as a kit wraps its own
.model nch nmos level=54 version=4.8.1
.subckt nokit__nfet d g s b w=1 l=1
M0 d g s b nch w={w*1u} l={l*1u}
.ends
.subckt nokit__res a b body l=1
X0 a b body nokit__res_core l={l}
.ends
.subckt nokit__res_core a b body l=1
Rbody a mid {l*800}
Rhead mid b {l*200}
.ends
