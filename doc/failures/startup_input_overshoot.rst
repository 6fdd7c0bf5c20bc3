Start-up held back by the input node
====================================

On the extracted channel the start-up bench settles in 97.8 us at tt,
94.9 us at ss_cold and 98.6 us at ff_hot, against 100 us (``signoff sim
signoff/sintrim.toml startup`` at each corner). At two of the crossings it
misses: 101.8 us slow and cold at 1.98 V, 100.3 us fast and hot with high
resistors and capacitors (``make crossings``, recorded in the crossings
page). The schematic preamplifier settles in 70.1 us at tt on the same bench.

Cause. A run at tt that saved the preamplifier's inner nets shows two slow
steps.

- The start-up circuit pulls KD to VSSA while VDDA ramps, so the leakage
  mirror sources microamperes into IN, which reaches 1.8 V by 10 us. FOLD is
  then held at VSSA by the input device and PRE at VSSA by the output sink.
- The Krummenacher tail's gate KRUM sits behind its 1 pF filter and the
  bias block's 13.3 nA chain, and reaches its level only near 30 us. Only
  then does the tail discharge IN, at about Ikrum less the mirror's share,
  through some 200 fF. IN is back near 0.52 V at 60 us, and PRE settles
  within 1 mV by 98 us.

Trials, each at tt on the schematic preamplifier with the other blocks
extracted:

- XSUK at L 20 um instead of 1 um: 72.0 us against 70.1 us.
- XSUK removed: KD stays at VDDA and the channel has not started at 150 us.
- An NMOS holding IN at VSSA while SUZ is high: 72.6 us. IN is charged again
  by the mirror once SUZ falls, because KD is still far below its level.

Fix. Not made yet. The start-up circuit must draw only about Ikrum from KD,
so that KD comes to its level rather than to VSSA, and KRUM needs a
start-up path of its own. Both need the preamplifier and possibly the bias
block redrawn. The crossings that miss are listed in ``signoff/pending``.

After Ikrum was re-centred
--------------------------

With Ikrum at 16 nA and the fold source at 21 units (note "Ikrum
re-centred"), the start-up bench settles in 84.7 us at tt, 82.6 us at
ss_cold and 85.2 us at ff_hot (sign-off run of commit 72f3738), and in 80.1
to 88.2 us at the six crossings (``make crossings``, the crossings page).
No crossing misses any more. The circuit was not changed for it: the
discharge of IN and the charging of the tail's filter both run on Ikrum,
which is a fifth larger. The slow path described above is still there, and
the margin is now 12 us.
