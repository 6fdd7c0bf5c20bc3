Supply step through the gate filters
====================================

A 10 mV step of VDDA with a 1 ns edge, at idle with the threshold at
1000 e-, moved PRE by 69 mV (8405 e-) and REF by 5.9 mV, and OUT fired twice
(supply bench at tt, first cut).

Cause. The filter capacitors on the PMOS gates went to VSSA: 3 pF on the fold
source's gate (FOLDG), 1 pF on the leakage mirror's gate (KD), and a 200 fF
MIM on the trim DAC's source gate (PDAC) in the bias block. Each held its gate
still while the source moved with VDDA, so the whole step landed on the
source-gate voltage, and the fold source alone changed its current by about a
third.

Fix. FOLDG and KD are held by accumulation-mode PMOS capacitors, gate on VDDA
and well on the filtered node, and the PDAC capacitor is gone because the
diode gates already sit on VDDA. PRE then moved 4.0 mV (483 e-) and REF
0.33 mV, with no false hit. Most of what was left came from the output sink's
gate filter, whose triode resistors had their gates on VDDA and coupled about
20 % of the step onto CASG through their gate capacitance. Those resistors are
now high-resistance poly of the same value.

A filter referenced to VDDA starts its PMOS off at power-up, so a start-up
circuit (SUY, SUZ) pulls FOLDG and KD down during the supply ramp and lets go
once both the fold source and the leakage mirror conduct.
