Model short on ToT before its last form
=======================================

The model's ToT missed the transistors' by more than 5 % three times while it
was built. Each figure below is ``tot_error_pct`` of the model bench
(``signoff sim signoff/sintrim.toml model --corner C``) on the extracted
blocks, run while the model was developed; none of those trees was committed
as it ran.

Fit decks at the wrong temperature. The model's block fits ran at 27 C while
the channel ran at the corner's temperature, so at ss_cold (-20 C) the fitted
pair's slope and the discriminator's delays belonged to another corner, and
the error was 15.6 %. Fix: every fit deck runs at the corner's own
``.temp``.

A leaky second stage. With a first-order second stage in the discriminator
the model could not follow the block's delay against input slope, which the
slow tail of a pulse needs, and the error was 5.5 %. Fix: the second stage
integrates between the rails, as the transistor stage charges Z from its
rail, with separate rise and fall constants.

Long at 2000 e-. The model's ToT at 2000 e- was 5.2 to 7.5 % long, because
its preamplifier rose too fast and its discriminator was fitted to steps
only. Fix: a folding pole behind the transconductance, the preamplifier's
own 2000 and 16000 e- pulses as discriminator stimuli beside the steps, and
a preamplifier fit weighted towards the threshold at 2000, 8000 and
16000 e-.

With these, the CI run of commit 246b930 gave 3.19, 3.53 and 1.89 % at tt,
ss_cold and ff_hot. The fitted Ikrum is an effective value, 58 to 76 % of
the bias block's IB_KRUM, because the model's pair has no body effect or
drain conductance; a fit with Ikrum fixed at IB_KRUM could not follow the
tail.
