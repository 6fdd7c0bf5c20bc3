Recovery after an overload
==========================

After a 100 ke- hit at tt, PRE undershot its rest by 12.3 mV 1 us after OUT
fell, was still 2.0 mV low after 10 us and 0.33 mV low after 20 us. A 1500 e-
hit at a 1000 e- threshold was seen again only 30 us after OUT fell (scratch
overload deck through ``signoff sim`` at tt).

Cause. While PRE is far above VBL the pair steers the whole tail into the
leakage diode, so the 1 pF filter on KD discharges at about Ikrum/2 for the
length of the pulse, 2.3 us here. Afterwards the mirror sources the extra
current into IN until KD drains back through the tail, with a time constant
near C/2gm of the diode. With the present discriminator a 1500 e- hit clears
the pulsed threshold by less than 0.5 mV, so the whole tail of the undershoot
counts.

Trial. A 0.27 pF filter (W 4 um, L 8 um) undershot deeper, 19.1 mV after
1 us, but was 0.48 mV low after 10 us, and the 1500 e- hit was seen again
after 20 us. ENC at ff_hot rose from 173.1 e- to 176.2 e- (noise bench),
over the 175 e- that the schematic must hold.

Fix. The filter stays at 1 pF, and a clamp holds KD while the pair is
saturated. XOD detects the pair's common source more than about 0.3 V above
its rest, which a 16000 e- pulse does not reach, and XOX then feeds about
Ikrum/2 from two IB_KRUM units in series into KD, which is what the pair takes
from KD beyond the diode's share. During a 100 ke- hit KD then moved 4.0 mV
instead of 10.1 mV, and PRE's deepest undershoot fell from 39 mV to 30 mV. What
is left of the undershoot is the pair's own fast return, which a 16000 e-
pulse shows as well. PRE was 0.80 mV low 5 us after OUT fell and 0.17 mV low
after 7 us, and the 1500 e- hit was seen again 8 us after OUT fell, not yet
after 7 us. Start-up took about 62 us instead of 55 us at each corner, because
the clamp also holds KD while PRE is high during the supply ramp.
