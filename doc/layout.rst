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
     - 159.72
     - 54
     - ``signoff/sintrim_preamp.toml``

All three fit within the 50 um channel pitch. The sizes are those of the GDS
bounding box. The device counts are netgen's, after it merges parallel
fingers and series units, in the sign-off run of commit a462d59.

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
It reports any two nets whose metal2 stubs would meet in a channel.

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
     - XCCG, XCKR, XCK / XRC1 to XRC6 as 24 poly bodies in series, XCFG
   * - 8, 9
     - up, down
     - mirror units D, L, XSU1, XSU2 / mirror units L, D, XSUP, XSUK
   * - 10, 11
     - up, down
     - XM2 (three fingers, six copies), XM2D, XM1, XM3 / XSUF, dummy,
       XMKA, XMKB, XMKB, XMKA, dummy
   * - 12, 13
     - up, down
     - XOL, XOS1, XOS2, XOD, XOX / XCF, XCI, XCL, XSUC, XCCP

The Krummenacher pair is drawn as four units of two fingers (W 4 um) in the
order A B B A between two dummies with every terminal on VSSA. The leakage
mirror is four units of W 3 um, cross-coupled over two rows. XCFG and XCK
each sit in their own n-well, whose tap ring is their source and drain net.
FOLD runs on one track of the channel between rows 10 and 11, where XM1,
XM2 and XM3 all land. IN takes the outer track of each channel on the side
that its stubs come from, with an empty track beside it, OUT takes the
track furthest from it on the side of OUT's own stubs, and IN's metal4
spine sits among IN's devices instead of at the right. IN then has 20 fF of
wiring and 2.1 fF of coupling to OUT. About 1.5 fF of that coupling lies
in the MIM row itself, where Cf's two plates and their stubs sit. MIM plates land on metal2 stubs 1.75 um below the
capacitor, which keeps the 1.34 um of metal3 clearance that a MIM needs.
LVS merges the parallel fingers and units, and the series poly bodies, to
the schematic's 44 devices.

Two rows facing each other are offset by 0.65 um, so that their strips
never share a metal2 column, and rows back to back are 1.4 um apart for the
n-well spacing.

Discriminator
-------------

.. figure:: sintrim_disc.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_disc.gds doc/sintrim_disc.png``

The discriminator is 49.61 um wide and 95.90 um high (4757 um2). From the
bottom, it holds the load resistor array, a gate channel, the second stage
with the two inverters, a source-drain channel, the first stage's pair and
tail, a channel for FP, FN and VSSA, the two followers, a channel for INN,
VDDA and INP, the followers' source mirror with the IB_DISC diode, a gate
channel, the bias row and a last channel along the top edge. VDDA rises on
metal3 along the west edge and VSSA along the east edge, and every ring and
track of a supply is tied to its rail by metal.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, west to east
   * - Bias
     - XMFD, XMFR1, XMFR2, XMNR, XMT2
   * - Source mirror
     - XMSP, XMPB, XMSR, XMSN
   * - Followers
     - XMF1, XMF2
   * - First stage
     - dummy, XMN1, XMN2, XMN2, XMN1, dummy, XMNT
   * - Second stage
     - XMNE, XMP3M, XMP3D, XMN3, XMN4, XMP4D, XMP4M, XMNZ, XMNI1, XMPI1,
       XMNI2, XMPI2
   * - Loads
     - 34 res_high_po bodies

The 32 load bodies (W 0.35 um, L 43.5 um) lie across the full width in one
guard ring on VSSA, with a dummy body at each end. The two strings are
interleaved as A B B A from the bottom, so that both have their centroid at
the centre of the array. Each string starts at its top body on the west
side, where A and B leave upwards on metal2, and ends on VDDA at its bottom
body, also on the west side. Where two of a string's bodies are neighbours
it turns through a metal1 jumper, and where they are not it crosses the
other string's pair on a metal2 jumper at the opposite end.

The followers are two identical devices, each W 50 um and L 8 um drawn as
two fingers of 25 um, placed side by side 1.6 um apart about the block's
centre line. Each has its own n-well, and its n-tap ring is tied to its
source stripes, so the well sits on FP or FN. The schematic gives them ten
fingers, which would make each follower 84 um long, and netgen sums the
width of the fingers, so LVS compares the same device. The source devices
XMSP and XMSN sit above their followers, mirrored about the same line, each
drawn as one 4 um finger where the schematic gives two of 2 um, because two
16 um fingers a side would not fit beside each other.

The first stage's pair is four units of one 6 um finger, XMN1 XMN2 XMN2
XMN1 with a dummy unit at each end, all rings on VSSA. Metal2 bars inside
the row collect A, TAIL and B, with TAIL between A and B. In the second
stage the pair (XMN3, XMN4) sits between the two halves of its mirror, and
XMNZ drains on its west stripe next to XMP4M, so that Z runs on one short
track to the first inverter's gates. A and B reach the second stage on the
lowest tracks of the gate channel, with a VSSA track between them, and rise
to the first stage's bars on metal3. TAIL2 rises on metal3 from between
XMN3 and XMN4, away from Z.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP
     - metal2
     - track above the followers, from XMF1's gate east to x = 41.8 um
   * - INN
     - metal2
     - track above the followers, from XMF2's gate west to x = 2.0 um
   * - IB_DISC
     - metal1
     - XMPB's gate contact, x = 22.9 to 23.8 um
   * - OUT
     - metal2
     - east edge, above the inverters
   * - VDDA
     - metal2
     - track between INN and INP, across the block
   * - VSSA
     - metal1
     - resistor ring, bottom west corner

The block passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS. Its own row ramps INP through INN at 0.3 mV/ns, from 8 mV below to
16 mV above, about as PRE crosses a 1000 e- threshold on a 3000 e- pulse,
and measures the time to OUT at half the supply on the extracted block
alone:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Discriminator delay on the ramp, extracted (ns)
     - at most 75
     - 98.8
     - 97.1
     - 102.9
   * - The same on the schematic (ns, not a row)
     -
     - 66.0
     - 63.6
     - 69.7

The row is not met. Z is driven by the difference of two currents of about
0.3 uA, so each femtofarad there costs about 4 ns, and the 3.5 fF of wiring
at Z accounts for half of the loss. A and B, the followers' wells on FP and
FN, and D3 and D4 account for most of the rest (see the failure note
"Discriminator slowed by its own wiring"). The block is also taller than
the old outline, because the followers alone take 27 um of height (see the
failure note "Discriminator taller than its outline").

Channel assembly
----------------

.. figure:: sintrim_channel.png

   ``$PYTHON_EXE layout/png.py build/gds/sintrim_channel.gds doc/sintrim_channel.png``

``layout/sintrim_channel.tcl`` reads the blocks' GDS from ``build/gds/`` as
they were written and places them as subcells, from the bottom: the
discriminator, the trim DAC, the bias block and the preamplifier, 2 um
apart. ``make layout`` builds the assembly after the blocks. The
discriminator sits at the bottom, so that OUT leaves the channel about
290 um from IN, and the trim DAC and the bias block sit 1.35 um in from the
left edge to leave a corridor for IB_DAC. The assembly stays within the
50 um pitch.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``sintrim_channel``
     - 49.90
     - 352.97
     - 17613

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
with ideal bias currents and 100 fF on IN. Q/Cf with the drawn 20.3 fF Cf is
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
