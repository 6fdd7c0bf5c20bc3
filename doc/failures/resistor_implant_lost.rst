Resistor implant lost after Magic's DRC
=======================================

The first trim DAC layout failed LVS with a sky130_fd_pr__res_generic_po
between VTH and REF in place of the four res_high_po bodies
(``signoff run signoff/sintrim_trimdac.toml --only drc,lvs``). Magic's own
check in the script had found no error.

Cause. The script ran Magic's DRC (style drc(full)) before ``gds write``.
That DRC style loads its own CIF style, and the GDS written after it had no
P+ poly resistor implant (layer 86/20) in the generated resistor cell, so
the extraction saw plain poly. A second ``gds write`` in one session dropped
the layer in the same way.

Fix. Both layout scripts write the GDS once, before the DRC check, and say
why in a comment.
