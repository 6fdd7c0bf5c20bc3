Recovery after an overload
==========================

After a 100 ke- hit at tt, PRE undershot its rest by 12.3 mV 1 us after OUT
fell, was still 2.0 mV low after 10 us and 0.33 mV low after 20 us. A 1500 e-
hit at a 1000 e- threshold was seen again only 30 us after OUT fell (scratch
overload deck through ``signoff sim`` at tt, with the leakage filter at 1 pF).

Cause. While PRE is saturated the pair steers the whole tail into the leakage
diode, so the filter on KD discharges at about Ikrum/2 for the length of the
pulse, 2.3 us here. Afterwards the mirror sources the extra current into IN
until KD drains back through the tail, with a time constant near C/2gm of the
diode. With the present discriminator a 1500 e- hit clears the pulsed
threshold by less than 0.5 mV, so the whole tail of the undershoot counts.

Trial. A 0.27 pF filter (W 4 um, L 8 um) undershot deeper, 19.1 mV after
1 us, but was 0.48 mV low after 10 us, and the 1500 e- hit was seen again
after 20 us. ENC at ff_hot rose from 173.1 e- to 176.2 e- (noise bench),
over the 175 e- that the schematic must hold, so the 1 pF filter stays.

Open. A filter that the saturated loop can't drive needs the diode on a node
of its own and a resistance of tens of megohms to the filter capacitor, so
that the excursion is bounded by the diode's 25 mV times the pulse length over
RC. That is not built. Once the discriminator follows the DC trip, a 1500 e-
hit clears the threshold by about 4 mV, and the measured undershoot falls
below that within about 7 us.
