Macro-pixel on one VTH line
===========================

The first macro-pixel runs at tt put every pixel's threshold far from its
transistor sample's, and the trim chose other codes for all 16 pixels
(``signoff sim signoff/sintrim.toml macro --corner tt`` on the tree of
commit 6512baf with the draft bench, before commit a75c4a8 mended both
faults below).

Offset sign. The bench moved the model's discriminator offset the wrong way,
so a pixel above nominal was placed below it: the dispersion before trim
came out at 519 e-, and pixel 1, whose transistor sample lies near 1316 e-
at code 8, at -476 e-. The model trips where PRE exceeds REF by its offset,
so a higher offset raises the threshold. Fix: the sign in
``scripts/macro_trim.tcl``, with a test that a threshold moved by the shift
comes back from the model's own equation.

One VTH line. With the sign mended, every pixel still sat about 660 e- low.
The 16 pixels shared one VTH node behind the bench's 2 kOhm source
impedance, and each draws 146 nA from VTH, so REF fell by about 4.4 mV more
than on the single channel whose settings the array used. This is the
column drop of the datasheet's section "Threshold line": a VTH DAC that
feeds many pixels through a line must be set for the line's drop, or the line
kept short enough. Fix: each pixel reaches the VTH source through its own
2 kOhm and 200 fF, as the single channel does on its bench. The codes then
matched the transistors' DC codes for every pixel at tt, and the dispersion
was 419.6 e- before trim and 45.2 e- after.
