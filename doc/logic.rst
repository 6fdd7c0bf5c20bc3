Trim controller
===============

``rtl/sintrim_trim_sar.sv`` searches a pixel's trim code by successive
approximation from the MSB down, with one injection of the target charge a
bit. A higher code lowers the threshold, so a hit at the target charge means
that the code is too high and the bit under test is cleared. The search ends
at the largest code whose threshold is at or above the target, or at code 0
if there is none. A hit is the hit latch set by the injection, or OUT already
high at rest, because a pixel whose threshold lies below zero gives the latch
no edge. Both come through two-stage synchronisers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 40 MHz clock
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``start``
     - in
     - Starts a search when high at a clock edge
   * - ``hit_latch``
     - in
     - The channel's hit latch, asynchronous
   * - ``hit_level``
     - in
     - OUT's level, asynchronous
   * - ``inject``
     - out
     - Injection step, high from the injection to its release
   * - ``hit_clear``
     - out
     - Holds the hit latch clear
   * - ``trim[3:0]``
     - out
     - Trim code
   * - ``busy``
     - out
     - High during a search
   * - ``done``
     - out
     - High from the end of a search to the next start

Each bit takes 127 clocks: 24 for REF to settle at the new code, 4 of
``hit_clear``, 3 to sample OUT's level, 48 of injection and 48 after the
release. A search takes 12.7 us.

Logic bench
-----------

Run the bench through signoff:

.. code-block:: sh

   make logic

It compiles ``benches/sintrim_trim_sar_tb.sv`` and the channel model
``benches/sintrim_pixel_model.sv`` with the controller in Icarus Verilog
(``iverilog -g2012``) and prints each pixel's code as it goes. The model is
the pixel as the controller sees it. Its threshold in electrons is an
offset less a step per code, and REF follows a code change with a 20 ns time
constant. Each edge of ``inject`` gives a pulse of the injected charge, of
the sign of the edge, 20 ns later, which falls at 26 e- per ns. OUT is high
while the pulse exceeds the threshold, so it is high at rest when the
threshold lies below zero. The hit latch is set by OUT's rising edge and held
clear while ``hit_clear`` is high. Before the trim code is known, OUT and the
latch are unknown.

The bench searches 40 pixels:

- a threshold 2 e- above and 2 e- below the 1000 e- target at each of the
  15 code boundaries, one just above at code 0, one just below at every
  code and one just below the boundary above code 15, so that every final
  code from 0 to 15 is reached from both sides (the bench checks this
  coverage itself),
- pixels whose threshold falls below zero from code 0, 3, 8, 12 and 15 on,
  with a charge of a quarter step so that the search tries that code, and
  one from code 8 on at 1000 e-,
- a pixel that never fires.

``failures`` counts the pixels whose final code differs from the expected
one, a search that does not end within 800 clocks, codes left uncovered, and
every protocol fault. The protocol faults are ``inject`` and ``hit_clear``
together, either of them while not busy, ``busy`` and ``done`` together,
``done`` without ``busy``, a code change during an injection, an injection
shorter than 1.2 us or less than 1.2 us after a release or 0.5 us after a
code change, a search with other than four injections, and a code that
moves after ``done``.

The reset test comes first. ``rst_n`` is low from time 0 while the clock,
``start`` and every state are unknown, as Icarus leaves them. After the
release, every output is checked for unknown bits at each clock edge
through a whole search, through a reset asserted in the middle of the
second bit's injection, and through the search after it. The outputs must
be at their reset values right after each reset. ``reset_unknowns`` counts
the output samples with an unknown bit.

Flow
----

Run the flow through signoff:

.. code-block:: sh

   make flow

``flow/run.tcl`` takes the controller through the kit's stock
OpenROAD flow on sky130hd (``flow/config.mk``, ``flow/constraint.sdc``) in
a work folder under the run's own folder, and prints each stage as it starts.
The flow repairs at two corners, ``ss_n40C_1v60`` and ``ff_n40C_1v95``. The
PDK has no Liberty at -20 or 70 C, and at -40 C its slow cells are slower and
its fast cells faster than at 100 C. The constraints derate every cell and
net delay by 5 %, early and late. ``flow/timing.tcl`` then times the final
database in OpenROAD at both corners, with the parasitics that the flow
extracts with the platform's one set of OpenRCX rules. It
reads the derate back as the change of the worst register-to-register
arrival when the derate is removed, and checks the final database again for
routing DRC (``check_drc``), antennas and unrouted nets. The routed database
and GDS are deleted after the timing, and the logs and reports are kept.

Results
-------

From ``signoff sim signoff/sintrim.toml logic --corner tt`` and
``signoff sim signoff/sintrim.toml flow --corner tt`` on the tree of commit
c8347a9, on the RTL and on the routed netlist; the CI runs of commits
246b930 and 1deea7d gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Logic bench failures (40 pixels)
     - 0
     - 0
   * - Unknown output samples after reset (of 6675)
     - 0
     - 0
   * - Setup slack, worst of slow (17.20 ns) and fast (19.06 ns)
     - at least 0
     - 17.20 ns
   * - Hold slack, worst of slow (0.889 ns) and fast (0.094 ns)
     - at least 0
     - 0.094 ns
   * - Derate read back
     - at least 5 %
     - 5.00 %
   * - Routing DRC, antenna violations and unrouted nets
     - 0
     - 0

The routed controller has 241 instances, 29 of them flip-flops, and
2046 um² of cells on a die of 4280 um². The logic bench takes about 3 s of
CPU and the flow about 2 minutes.

A planted fault, ``tests/faults/rest_level_from_latch.patch``, takes the
level at rest from the latch's synchroniser. The bench then gives 10
failures, every one a pixel that fires at rest at a code that the search
tries.
