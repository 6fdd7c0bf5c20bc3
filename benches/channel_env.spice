* sintrim channel in its testbench
.include benches/sources.spice

* the channel
XCH in inj vth iref itrim trim0 trim1 trim2 trim3 out vbl vdda 0 sintrim_channel
.include spice/sintrim_channel.spice

* holds for the injection capacitance
* The benches count charge as INJ delivers it into IN, through the whole capacitance
* from INJ to IN that an AC run reads with IN and PRE held at AC ground. These
* capacitors hold them once raised to 1 uF for that run; at 1e-21 F they are absent.
CHOLDIN in hold_in 1e-21
VHOLDIN hold_in 0 0
CHOLDPRE xch.pre hold_pre 1e-21
VHOLDPRE hold_pre 0 0
