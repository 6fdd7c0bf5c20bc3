Channel model
=============

``model/sintrim_channel.va`` holds a smooth Verilog-A model of the channel
for OpenVAF, in two modules: the preamplifier with its Krummenacher feedback
(``sintrim_preamp_model``) and the discriminator with its trim
(``sintrim_disc_model``). ``model/sintrim_channel_model.spice`` joins them
into a channel with the ports of the transistor channel, less INJ, IREF,
ITRIM and VBL. The model has no events, so it runs in any analysis that
ngspice offers, ``.noise`` included. Its parameters are fitted at each corner
from runs of the four extracted blocks, and the ``model`` bench then compares
its ToT with the transistor channel's.

Preamplifier
------------

Electrons arrive at IN through the testbench's own Cinj (the PDK's MIM at the
netlist's size) beside the 100 fF sensor. The model has no wiring, so that MIM
is its whole capacitance from INJ to IN, while the transistor benches read
theirs, wiring included, in each run; both count the charge delivered into
IN. The
amplifier is a transconductance ``gm`` behind a folding pole ``tau_fold``,
into PRE's capacitance ``cout``, with ``cf`` from IN to PRE and ``cin`` at IN:

.. code-block:: text

   tau_fold d(fold)/dt = v(IN) - vin_rest - fold
   i(PRE) = gm fold + gm / gain_dc (v(PRE) - vbl)

The Krummenacher pair shares ``ikrum`` between ``ia``, taken from IN, and
``ib``, taken from the leakage mirror, as two devices in weak inversion. Their
common source carries ``cks`` and the mirror's gate carries ``ckd``, so both
lag:

.. code-block:: text

   x = (v(PRE) - vbl - vos_krum) / (2 n_krum UT)
   L = ln cosh(x),  (cks UT / ikrum) dS/dt = L - S,  w = exp(2 tanh((L - S) / 2))
   ia = (ikrum/2) (1 - tanh x) w,  ib = (ikrum/2) (1 + tanh x) w
   (ckd n_mirror UT / (ikrum/2)) dm/dt = ib / (ikrum/2) - m,  im = (ikrum/2) m
   i into IN = im - ia

The bound on ``w`` keeps a Newton step far from the solution finite, and is
``exp(L - S)`` for small lags. Settled, the net current into IN is ``(ikrum/2) tanh(x)`` on the pulse's time
scale and ``ikrum tanh(x)`` at DC, where it supplies the sensor leakage. Noise
is a series density ``en`` with a 1/f part ``en_flicker`` (its density at
1 Hz), both at the input, and a white current ``in_white`` at IN.

Discriminator
-------------

REF is VTH less the code times ``step``, the code being read from the four
TRIM inputs against half of VDDA, and the trim DAC draws ``ivth`` from VTH at
every code. The first stage is a transconductance that tanh bounds at
``swing1``, into a capacitance. The second is a current into a capacitance
that the rails bound, like the transistor stage that charges Z from its rail,
so its delay grows as the input's slope falls. OUT is driven from rail to
rail through ``rout`` as the second stage crosses zero:

.. code-block:: text

   vd = v(PRE) - (v(VTH) - code step) - vos
   tau1 dx1/dt = swing1 tanh(gain1 vd / swing1) - x1
   d = tanh(gain2 x1)
   dx2/dt = (d - x2^9) ((1 + d) / (2 tau2) + (1 - d) / (2 tau2_fall))
   v(OUT) = VDDA (1 + tanh(x2 / sharpness)) / 2, through rout

Parameters and their block runs
-------------------------------

The model bench runs each block alone, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` at the bench's corner, fed through real source
impedances and loaded by its next stage (``benches/model_blocks.spice``).
The bias block's output currents feed the other block benches.

=============== ========================================================
Parameters      Block run
=============== ========================================================
vbl             Bias block: VBL
ikrum           Preamplifier fed with the bias block's IB_KRUM: fitted
                to its pulses at 2000, 8000 and 16000 e-
cf, gm,         Preamplifier: fitted to the same pulses, PRE's samples
tau_fold,       every 10 ns weighted towards the threshold, and the peak
n_krum, ckd,    at 2000 e-, which sets the gain
cks
vin_rest,       Preamplifier: IN and PRE at rest
vos_krum
en, en_flicker, Preamplifier: ``.noise`` at PRE, the three sources'
in_white        spectra fitted to it with weights of at least zero, each
                point weighted by its share of the integrated noise
vos             Discriminator: trip on a 1 mV/us ramp, less REF
step, ivth      Trim DAC fed with the bias block's IB_DAC: REF's drop
                from code 0 to 15 over 15, and VTH's current
gain1, swing1,  Discriminator: fitted to its delays on steps to 2, 5, 20
tau1, gain2,    and 100 mV above the trip and on the preamplifier's
tau2,           pulses at 2000 and 16000 e-, resting 1000 e- below the
tau2_fall       trip
=============== ========================================================

``cin`` (60 fF), ``cout`` (300 fF, mostly the discriminator's pair),
``gain_dc`` and ``n_mirror`` are estimates that the fit leaves alone, because
the rise fixes only their combination with ``gm``. Fitted values are
effective values: ``ikrum`` comes out at 58 % to 76 % of IB_KRUM, and
``cf`` is not the drawn MIM's value, because the model's pair and mirror are simpler
than the transistors'. The fits are Levenberg-Marquardt on the logarithms of
the parameters (``scripts/model_fit.tcl``), with the discriminator's first
stage held to a gain of 1 to 50 and a swing of 20 mV to 1 V.

The model bench
---------------

``make model`` runs the bench at one corner (``CORNER=tt`` by default; ``ss``
and ``ff`` name ss_cold and ff_hot) and prints each parameter beside its
block run. In one run the bench compiles the model, runs the blocks, fits
the model, and sets the threshold at 1000 e- on the model and on the
transistor channel in the same way as the tot bench does. It then injects
2000, 4000, 8000 and 16000 e- into both and prints:

===================== =====================================================
Figure                Meaning
===================== =====================================================
tot_error_pct         Worst of the four charges of the model's ToT less the
                      transistors', taken absolute, over the transistors',
                      in %
tot_linearity_pct     Worst distance of the model's ToT from its
                      least-squares line over the four charges, in % of the
                      line at that charge
tot_16k_us            The model's ToT at 16000 e-
===================== =====================================================

The results below are from ``signoff sim signoff/sintrim.toml model --corner
C`` on commit 8695e38, with the four blocks extracted.

======================== ========== ========== ========== ==================
Figure                   tt         ss_cold    ff_hot     Limit
======================== ========== ========== ========== ==================
tot_error_pct            3.19       3.53       1.89       at most 5
tot_linearity_pct        13.3       12.6       13.8       at most 5 (stretch)
tot_16k_us (model)       0.622      0.624      0.626      0.4 to 1.0
ToT 2000 e-, model/tr.   329/319    333/322    320/314    ns
ToT 4000 e-, model/tr.   451/445    451/448    445/441    ns
ToT 8000 e-, model/tr.   530/522    529/523    527/520    ns
ToT 16000 e-, model/tr.  622/622    624/622    626/626    ns
Noise at PRE, model/tr.  1140/1206  944/1017   1337/1400  uV rms
CPU of the bench         65 s       61 s       67 s
======================== ========== ========== ========== ==================

The linearity stretch row is missed at every corner. Below about 70 mV the
discharge is exponential, so ToT bends like a logarithm of the charge, and
the transistor channel bends the same way (13.8 % on its own ToT at tt). The
model's ToT is within 4 % of the transistors at every charge, so this is the
channel's linearity, not the model's.

The model's noise at PRE is 4 % to 7 % below the block's, integrated from
1 kHz to 1 GHz, because the fit weighs the band that sets ENC and the
model's noise transfer is simpler than the transistors'.

Using the model in a deck
-------------------------

To use the model in a deck of your own, compile it and load it before the
circuit is read:

.. code-block:: sh

   openvaf model/sintrim_channel.va -o build/sintrim_channel.osdi

.. code-block:: text

   .include model/sintrim_channel_model.spice
   .model sintrim_preamp_fit sintrim_preamp_model cf=16.5f ikrum=12.1n ...
   .model sintrim_disc_fit sintrim_disc_model vos=0.59m step=0.97m ...
   .control
   pre_osdi build/sintrim_channel.osdi
   .endc

Run the deck with ``.options method=gear``, as the bench does; trapezoidal
integration made an earlier form of the model's slow internal states ring,
and has not been checked with this one. Every
parameter is a model parameter, so a macro-pixel sets a pixel's mismatch
(``vos``, ``cf`` for the gain, ``step``, ``ikrum``) by giving that pixel
model cards of its own. ``.temp`` must be the run's temperature, since
``UT`` enters the Krummenacher pair. The model's ``.noise`` sources are
silent in a transient, as the transistors' are.
