Layout
======

Each block of the channel is drawn by one Magic Tcl script under
``layout/``. The script places the PDK's own generated devices
(``magic::gencell sky130::...``), each with its own guard ring, and wires
them with metal that it draws itself. Every port is labelled on metal in the
top cell. The procs that place a device, draw a rectangle, a via or a pin,
and write the GDS before Magic's DRC run are shared in ``layout/common.tcl``.
All four blocks are drawn, and ``layout/sintrim_channel.tcl`` assembles them
into the 50 um pitch.

Building and checking
---------------------

Build the GDS of every drawn block into ``build/gds/``:

.. code-block:: sh

   make layout

A script can also be run alone from the repository root:

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sintrim_trimdac.tcl

The script prints the block's size, writes ``build/gds/CELL.gds`` and then
runs Magic's full DRC, whose error count it prints. Sign-off is done by the
``signoff`` command, one configuration per drawn block:

.. code-block:: sh

   make drc lvs pex
   signoff run signoff/sintrim_trimdac.toml
   signoff run signoff/sintrim_bias.toml
   signoff run signoff/sintrim_preamp.toml

``make drc``, ``make lvs`` and ``make pex`` run that group of checks on every
drawn block and name the blocks that are not drawn yet. A whole
``signoff run`` adds the block's own row at the three corners and, for the
trim DAC, the planted layout fault. Note that the GDS must be built before
any ``signoff run``, because ``signoff/sintrim.toml`` also simulates the
extracted trim DAC, bias block and preamplifier in every row.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Devices matched by LVS
     - Configuration
   * - ``sintrim_trimdac``
     - 37.88
     - 43.67
     - 65
     - ``signoff/sintrim_trimdac.toml``
   * - ``sintrim_bias``
     - 46.98
     - 47.60
     - 34
     - ``signoff/sintrim_bias.toml``
   * - ``sintrim_preamp``
     - 49.37
     - 159.63
     - 51
     - ``signoff/sintrim_preamp.toml``
   * - ``sintrim_disc``
     - 50.00
     - 57.37
     - 25
     - ``signoff/sintrim_disc.toml``

All four fit within the 50 um channel pitch. The sizes are those of the GDS
bounding box. The device counts are netgen's, after it merges parallel
fingers and series units, in the sign-off run of commit a462d59, the
preamplifier's in that of commit 090b843, and the discriminator's in
``signoff run signoff/sintrim_disc.toml`` on commit 05182f8.

Trim DAC
--------

.. figure:: sintrim_trimdac.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_trimdac.gds doc/sintrim_trimdac.png``

The fifteen current units are one unit cell repeated in two rows of ten
columns, mirrored about the centre line. A unit is its sink (W 1 um, L 4 um,
turned upright), the REF switch and the VTH switch further out, and then a
select channel of eight metal2 tracks (TRIM0, TRIM0B up to TRIM3B). The
outer columns hold dummy sinks with every terminal on VSSA.

The units of each bit lie point-symmetric about the centre of the array, so
each bit's centroid falls on that centre:

.. list-table::
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Upper
     - dummy
     - 3
     - 2
     - 3
     - 1
     - 0
     - 3
     - 2
     - 3
     - dummy
   * - Lower
     - dummy
     - 3
     - 2
     - 3
     - IB_DAC diode
     - 1
     - 3
     - 2
     - 3
     - dummy

The single LSB unit pairs with the IB_DAC diode, which is the same device as
a sink. The sink sources join on a metal1 VSSA rail along the centre line,
and the sink gates on a metal2 rail in each row. The select inverters sit
below the lower channel, and a metal1 bus on the right joins the two
channels. The four 25 kOhm poly resistor bodies share one guard ring above
the array. The 200 fF REF capacitor lies over the lower channel with its
bottom plate on VSSA, which shields the select lines from REF.

Bias block
----------

.. figure:: sintrim_bias.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_bias.gds doc/sintrim_bias.png``

The block holds two rows of 8 nA stacks at the bottom, two rows of 50 nA
stacks, and two rows of 10 nA PMOS units that face each other across their
output channel. Each NMOS stack is its mirror device with its cascode above
it. The Ikrum copy is two stacks, one in each 8 nA row, each between two of
the five Krummenacher masters. The upper 8 nA row also holds the ITRIM
master and its copy. The lower row's gate and cascode rails climb to the
upper row on metal3, and its copy's drain rises on metal3 to IB_KRUM's
track. The 50 nA rows place each
output pair symmetric about the row centre among the ten IREF masters:

.. list-table::
   :header-rows: 1

   * - Row
     - Stacks, left to right
   * - Upper 50 nA
     - IREF, IB_IN, IREF, IB_DISC, IB_DISC, IREF, IB_IN, IREF
   * - Lower 50 nA
     - IREF, IREF, IREF, PBIAS feed, IREF, IREF, IREF
   * - Upper PMOS
     - IB_CAS, KCAS, PBIAS, PBIAS, KCAS, IB_CAS, PBIAS, IB_CAS
   * - Lower PMOS
     - PDAC, IB_DAC, IB_CAS, KCAS, PBIAS, PBIAS, KCAS, IB_CAS
   * - Upper 8 nA
     - KCAS master, IB_KRUM, KCAS master, ITRIM master, PDAC feed
   * - Lower 8 nA
     - KCAS master, IB_KRUM, KCAS master, KCAS master

Each unit of the upper PMOS row and the unit opposite it about the centre of
the two rows are of the same kind, so the four KCAS feed units share the
centroid of the array. Only the PDAC pair and the PBIAS and IB_CAS units
opposite it are not paired.

The two PMOS rows are offset by half a pitch. The VBL filter capacitor lies
over the 50 nA rows, with its bottom plate on VSSA. PDAC has no filter
capacitor, because one to VSSA would turn a VDDA step into a DAC current
step. The gate lines cross between rows on metal3 connectors at the left and right
edges.

Preamplifier
------------

.. figure:: sintrim_preamp.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_preamp.gds doc/sintrim_preamp.png``

The preamplifier is placed and wired by the script itself. Its floorplan is
a list of rows, bottom to top, and each entry names a device, its size and
the nets of its even strips, odd strips, gate and guard ring. You change a
size in that list. Each row faces up or down onto a routing channel, and a
row facing down shares the channel of the row facing up just below it. Every
strip runs straight out in metal2 towards the channel, the gate leaves its
guard ring on the right and the ring is tapped on its left. A channel holds
one metal3 track a net. Nets that reach more than one channel, and every
port, are joined by a metal4 spine at the right of the block. The script
finds each generated device's contacts by saving the generated cell and
reading its rectangles, so that it holds no offsets of the PDK's generator.
It reports any two nets whose metal2 stubs would meet in a channel, and it
labels every inner net's track, so that the extracted netlist keeps the
schematic's names.

.. list-table::
   :header-rows: 1

   * - Rows
     - Facing
     - Devices, left to right
   * - 0, 1
     - up, down
     - XM5 (three fingers, two copies), XM5D, XSUN / XM6B, XM6A, XMKN, XMKT
   * - 2, 3
     - up, down
     - XRF1, XRF2 / XRF3, XRF4
   * - 4, 5
     - up, down
     - XRF5, XM7A / XM7B, XMKD, XMKM
   * - 6, 7
     - up, down
     - XCCG, XCKR, XCCH / XRC1 to XRC6 as 24 poly bodies in series, XCFG
   * - 8, 9
     - up, down
     - mirror units D, L, XSU1, XSU2 / mirror units L, D, XSUP, XSUK
   * - 10, 11
     - up, down
     - XM2 (three fingers, six copies), XM2D, XM1, XM3 / XSUF, dummy,
       XMKA, XMKB, XMKB, XMKA, dummy, XMNC
   * - 12, 13
     - up, down
     - XOL, XOS1, XOS2, XOD, XOX / XCF, XCI, XMPC, XCL, XSUC, XCCP (two
       fingers)

The Krummenacher pair is drawn as four units of two fingers (W 4 um) in the
order A B B A between two dummies with every terminal on VSSA. The leakage
mirror is four units of W 6 um, cross-coupled over two rows, and its drain
LC rises on a metal4 spine at the left edge to the mirror's cascode XMPC in
the MIM row. XMPC sits in its own n-well, whose tap ring is LC, between two
MIM capacitors and away from every VDDA well. XCFG also sits in its own
n-well, whose tap ring is FOLDG. The leakage mirror's gate KD has no
filter capacitor of its own. The mirror's gates hold it to VDDA, and a
well on KD would add its capacitance to the substrate (0.12 fF/um2), which
makes KD lag a VDDA step. XCCG is drawn as W 10.5 um and W 3 um (XCCH) at
the same 240 um2 as before, so that row 6 is low enough for the taller
mirror rows. The input device's cascode XMNC is drawn as four fingers of
W 2.5 um (the schematic's W 10 um in two fingers), so that it fits the
height of row 11. Its drain
FOLD and source ND land on the channel between rows 10 and 11, where XM1,
XM2 and XM3 also land, and its gate CASG comes up the left edge on a metal4
spine of its own.

A VDDA step reaches IN through every capacitance from IN, AMPIN or LC to
VDDA or to a net that follows it (KD, FOLDG, FOLD, VCASP, IB_IN, IB_KRUM and
the VDDA wells), because XMPC passes any charge on LC through to IN. These
three nets are therefore routed as quiet nets:

* IN and AMPIN stay out of every channel below row 10, so that no track of
  theirs runs beside the leakage mirror, the fold source's gate filter or
  the VDDA wells.
* Each quiet net takes the outer track of its channel on the side that its
  stubs come from. The first quiet net of a channel that also holds VSSA
  has VSSA's own track beside it, run out over its whole length, and any
  other quiet net gets a VSSA shield track on its inner side. AMPIN, at the
  bottom of its channel, has a shield track on both sides. OUT takes the
  track furthest from IN on the side of OUT's own stubs.
* IN's metal4 spine sits among IN's devices at x 19.135 um, with a metal4
  VSSA line 0.35 um to each side of it and a metal3 VSSA plate under it
  wherever it crosses a row. The side lines break where the channel
  assembly lands its AMPIN link on IN's spine. LC's spine has the same
  plate and a VSSA line on its right.
* KD takes the track beside VDDA in every channel that holds both, on the
  side where the other neighbour also follows VDDA (FOLDG, IB_IN or OVX),
  because every capacitance from KD to a quiet net makes KD lag a VDDA
  step, and the mirror copies the lag onto IN. KD keeps about 11 fF to
  VSSA, 4.5 fF to KS and 3.2 fF to LC.
* AMPIN's spine at the right edge climbs to the height of IN's lowest
  track, where its pin is, so that the channel assembly's metal5 link meets
  IN's spine without IN crossing a channel.

The largest couplings of IN and AMPIN in the extracted preamplifier are
printed by ``scripts/in_couplings.tcl`` from a run's netlist, here that of
``signoff sim signoff/sintrim.toml supply --corner tt`` on commit 090b843:

.. code-block:: sh

   tclsh scripts/in_couplings.tcl build/signoff/sintrim.sim.supply/spec/supply/tt/cells.spice

.. list-table::
   :header-rows: 1

   * - Net
     - Coupled net
     - fF
   * - IN
     - VSSA
     - 12.99
   * - IN
     - OUT
     - 1.72
   * - IN
     - KS
     - 1.59
   * - IN
     - VBL
     - 1.24
   * - IN
     - INJ
     - 0.81
   * - IN
     - LC
     - 0.46
   * - IN
     - KD
     - 0.11
   * - IN
     - VDDA
     - 0.05
   * - AMPIN
     - VSSA
     - 3.65
   * - AMPIN
     - ND
     - 1.16
   * - AMPIN
     - VDDA
     - 0.46
   * - AMPIN
     - FOLDG
     - 0.30
   * - AMPIN
     - IB_KRUM
     - 0.22
   * - AMPIN
     - VCASP
     - 0.10
   * - AMPIN
     - IB_IN
     - 0.10

IN and AMPIN together keep about 1.5 fF to nets that follow VDDA, against
about 8 fF before the cascodes were drawn. LC still has 3.2 fF to KD and
2.3 fF to VDDA, most of it where the mirror units' KD and VDDA stubs pass
under LC's track and inside the units themselves. About 1.5 fF of IN's
coupling to OUT lies in the MIM row itself, where Cf's two plates and their
stubs sit. MIM plates land on metal2 stubs 1.75 um below the capacitor,
which keeps the 1.34 um of metal3 clearance that a MIM needs. LVS merges
the parallel fingers and units, and the series poly bodies, to 51 devices.

Two rows facing each other are offset by 0.65 um, so that their strips
never share a metal2 column, and rows back to back are 1.4 um apart for the
n-well spacing.

Discriminator
-------------

.. figure:: sintrim_disc.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_disc.gds doc/sintrim_disc.png``

The discriminator is 50.00 um wide and 57.37 um high. From the bottom, it
holds the load resistor array, a gate channel, a row of the small devices, a
source-drain channel, the input pair with its two input tracks above it, and
the bias mirror along the top edge.

The 32 load bodies (W 0.35 um, L 43.5 um) lie across the full width in one
guard ring, with a dummy body at each end. The two strings are interleaved
as A B B A from the bottom, so that both have their centroid at the centre
of the array. Each string starts at its top body on the west side and ends
on VSSA at the bottom. Where two of its bodies are neighbours it turns
through a metal1 jumper, and where they are not it crosses the other
string's pair on a metal2 jumper at the opposite end. The ring carries VSSA
on metal1 along its top and bottom edges.

The input pair (96 um by 0.5 um a side, 48 um2) is eight units of four 6 um
fingers in one row, with a dummy unit of two fingers at each end, all in one
well on TAIL. Units of four fingers keep the row within the block's width,
so the block is no higher than with the smaller pair:

.. list-table::
   :header-rows: 1

   * - Unit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Device
     - dummy
     - XMP1
     - XMP2
     - XMP2
     - XMP1
     - XMP1
     - XMP2
     - XMP2
     - XMP1
     - dummy

Three metal2 bars inside the row collect TAIL, P1 and P2. INP and INN run on
metal2 just above the row and leave on the west edge, away from OUT.

In the row of small devices the clamps and cascodes sit to the west. The
second stage's pair (XMP4, XMP3, one well on TAIL2) lies between the two
halves of its mirror, and the first inverter follows XMN3 with its gates
contacted from above, so Z stays on one short track. The second inverter
drives OUT on the east edge. Gates leave downwards into the gate channel, where a
VSSA track runs between A and B, and sources and drains upwards into the
source-drain channel. TAIL, TAIL2, P1 and P2 cross the pair on metal3. The
bias mirror (XMPS, the IB_DISC diode, XMPT) shares one VDDA well, and VDDA
reaches the inverters down the east edge on metal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, INN
     - metal2
     - west edge, above the input pair
   * - IB_DISC
     - metal1
     - west edge, on the bias mirror's gate bar
   * - OUT
     - metal2
     - east edge, above the inverters
   * - VDDA
     - metal2
     - west edge, on the bias mirror's source bar
   * - VSSA
     - metal1
     - resistor ring, bottom west corner

The block passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS (25 devices), and ``signoff run signoff/sintrim_disc.toml`` on commit
05182f8 ends with SIGNOFF PASS. Its own row ramps INP through INN at
0.3 mV/ns, from 8 mV below to 16 mV above, about as PRE crosses a 1000 e-
threshold on a 3000 e- pulse, and measures the time to OUT at half the
supply on the extracted block alone:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Discriminator delay on the ramp, extracted (ns)
     - at most 75
     - 68.7
     - 68.1
     - 70.5
   * - The same on the schematic (ns, not a row)
     -
     - 44.9
     - 44.6
     - 46.3

The schematic figures are from ``signoff sim signoff/sintrim_disc.toml disc
--schematic`` at each corner on the same commit. With the pair at 36 um2 a
side (commit fd053cc) the same runs gave 66.9, 66.1 and 68.7 ns extracted
and 43.6, 43.1 and 45.0 ns on the schematic, so the larger pair costs about
1.8 ns and adds no wiring at Z, A or B. The extracted block has 259 fF of
wiring capacitance in all. Z, A and B are driven by a few hundred nA, so
the few femtofarads of track at each of them account for most of the
difference (see the failure note "Discriminator slowed by its own wiring").

Channel assembly
----------------

.. figure:: sintrim_channel.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_channel.gds doc/sintrim_channel.png``

``layout/sintrim_channel.tcl`` reads the blocks' GDS from ``build/gds/`` as
they were written and places them as subcells, from the bottom: the
discriminator, the trim DAC, the bias block and the preamplifier, 2 um
apart. ``make layout`` builds the assembly after the blocks. The
discriminator sits at the bottom, so that OUT leaves the channel about
250 um from IN, and the trim DAC and the bias block sit 1.35 um in from the
left edge to leave a corridor for IB_DAC. The assembly fills the 50 um pitch
exactly, because the discriminator is 50 um wide.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``sintrim_channel``
     - 50.00
     - 314.31
     - 15716

The wires between the blocks are drawn by the script. Each net that reaches
the preamplifier rises on the metal4 track of its own spine, which is empty
below that spine, so no wire crosses another on metal4.

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Route
   * - PRE
     - preamplifier OUT, discriminator INP
     - metal4 down the OUT spine's track, past the bias and beside the trim DAC
   * - REF
     - trim DAC, discriminator INN
     - metal3 down from the trim DAC's REF connector at the left edge
   * - IB_IN, IB_CAS
     - bias, preamplifier
     - the bias's metal2 tracks run out to the spine tracks, then metal4 up
   * - IB_KRUM, VBL
     - bias, preamplifier
     - metal3 across the bias's upper PMOS row, which holds no metal3, then
       metal4 up
   * - IB_DISC
     - bias, discriminator
     - metal4 down from the bias's channel
   * - IB_DAC
     - bias, trim DAC
     - metal2 down the corridor at the left edge
   * - VDDA, VSSA
     - every block
     - metal4 on the preamplifier's supply tracks down to the
       discriminator, tapped on each block's own rails
   * - IN
     - preamplifier IN, AMPIN
     - metal5 across the preamplifier at AMPIN's height

IN has no wire of its own beyond that link, and its port is labelled on the
preamplifier's IN spine. The discriminator's lines are tapped right below
the columns of PRE, REF, IB_DISC, VDDA and VSSA, at the heights of its own
ports, which the script reads from the discriminator's cell. Inner nets are
labelled too, so that the flat extraction keeps the names PRE and REF that
the benches probe.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - IN
     - metal4
     - the preamplifier's IN spine
   * - INJ
     - metal4
     - top edge
   * - VTH
     - metal3
     - the trim DAC's connector at the left edge
   * - IREF, VBL
     - metal3
     - the bias's connectors at the left edge
   * - ITRIM, TRIM0 to TRIM3
     - metal2
     - right edge
   * - OUT
     - metal2
     - the discriminator's OUT pin at the right edge
   * - VDDA, VSSA
     - metal4
     - the supply tracks between the bias and the preamplifier

The assembly is checked by its own configuration:

.. code-block:: sh

   signoff run signoff/sintrim_channel.toml

It runs DRC, LVS against ``spice/sintrim_channel.spice`` with the four
block netlists, and the extraction with the coupling between blocks. The
channel bench then runs on the flat extracted netlist at every corner, in
place of the wrapper that it includes, and its row ``function`` allows no
error.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Channel bench errors, extracted assembly
     - at most 0
     - 0
     - 0
     - 0
   * - OUT width at 16000 e- (ns, printed)
     -
     - 752
     - 747
     - 764

The extraction holds no coupling from OUT, REF, VTH or the TRIM lines to IN.
IN couples 2.58 fF to PRE, against 2.14 fF (IN and AMPIN) in the
preamplifier alone, and the rest of that step comes from the metal5 link.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Layer
   * - ``sintrim_trimdac``
     - VTH, REF
     - metal3, on the connectors at the left edge
   * - ``sintrim_trimdac``
     - TRIM0 to TRIM3
     - metal2, on the lower select channel
   * - ``sintrim_trimdac``
     - IB_DAC
     - metal2, at the left edge
   * - ``sintrim_trimdac``
     - VDDA, VSSA
     - metal1
   * - ``sintrim_bias``
     - IREF, VBL
     - metal3, on the connectors at the left edge
   * - ``sintrim_bias``
     - ITRIM, IB_IN, IB_DISC, IB_KRUM, IB_CAS, IB_DAC
     - metal2
   * - ``sintrim_bias``
     - VDDA, VSSA
     - metal1
   * - ``sintrim_preamp``
     - every port
     - metal4, on its spine at the right

Results
-------

Every block and the assembled channel pass DRC (the kit's KLayout deck and
Magic's full rules) and LVS, and each configuration ends with SIGNOFF PASS in
the sign-off run of commit a462d59 on a clean clone. Each block has one row
of its own on the extracted block alone, at the nominal setting and without
mismatch. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trim DAC differential nonlinearity at ITRIM 9.6 nA (LSB)
     - at most 0.5
     - 0.0016
     - 0.0019
     - 0.0013
   * - Bias copies against their ratios to IREF and ITRIM (%)
     - at most 5
     - 0.71
     - 1.16
     - 1.18
   * - Preamplifier pulsed gain at 2000 e- (uV/e-)
     - 5.5 to 10
     - 7.21
     - 6.33
     - 8.21
   * - Discriminator delay on a 0.3 mV/ns ramp (ns)
     - at most 75
     - 66.9
     - 66.1
     - 68.7
   * - Assembled channel, errors into the flip-flops
     - 0
     - 0
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - ``sintrim_trimdac``
     - 1654
   * - ``sintrim_bias``
     - 2236
   * - ``sintrim_disc``
     - 2868.5
   * - ``sintrim_preamp``
     - 7885.1
   * - ``sintrim_channel``, 50.0 um by 314.4 um
     - 15722

The DAC row holds the DNL to half an LSB, so that every step lies between
0.5 and 1.5 LSB and the DAC is monotonic. The bias row compares IB_IN,
IB_DISC, IB_CAS, IB_KRUM and IB_DAC, each loaded by the input device of the
block that it feeds, with 0.2, 0.2, 0.1 and 1/31.25 times IREF and with
ITRIM. The preamplifier row injects 2000 e- through the block's own Cinj,
counted as the whole capacitance from INJ to IN of its extraction, with
ideal bias currents and 100 fF on IN. Q/Cf with the drawn 20.3 fF Cf is
7.9 uV/e-. The discriminator row guards its drawn speed and was set from the
measured layout, not from the walk budget. No row is run with mismatch, so
each checks the drawn connections and the systematic errors, not the
matching. The channel rows of the specification are simulated on the four
extracted blocks in ``signoff/sintrim.toml``, and their figures are in the
README.

Planted fault
-------------

``tests/faults/trimdac_unit_on_wrong_bit.patch`` mistypes one slot of the
DAC's placement pattern, so that an MSB unit steers on TRIM2. Its
``[[fault]]`` entry in ``signoff/sintrim_trimdac.toml`` rebuilds the GDS with
``make layout`` and must fail LVS, which finds one TRIM3 gate too few and
one TRIM2 gate too many.

Traps
-----

The GDS is written before the script's own DRC check, because a write after
Magic's DRC loses the resistor implant (see the failure note "Resistor
implant lost after Magic's DRC"). Give each generated device guard-ring
contacts on one side, or on two opposite sides, never on two sides that meet
at a corner (see "Guard-ring contacts on two sides of one device").
