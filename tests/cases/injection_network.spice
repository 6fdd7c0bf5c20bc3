* Injection network of known capacitances
* INJ reaches IN through cmain and cwire, and PRE through 3 fF that must not count.
* PRE follows IN inverted, as the preamplifier's output does.
.param cmain=10f cwire=0.8f
VINJ inj_source 0 pulse(0.9 0.9 1 2n 2n 1 2)
RINJ inj_source inj 1k
CMAIN inj in {cmain}
CWIRE inj in {cwire}
CTOPRE inj xch.pre 3f
CSENSOR in 0 100f
RIN in 0 1g
CF in xch.pre 20f
EAMP pre_drive 0 in 0 -100
RPRE pre_drive xch.pre 10k
