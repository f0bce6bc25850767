Layout
======

Every cell of DEMICA's analog core is drawn in Magic from the kit's
generator cells, with the wiring placed by a short script at fixed
coordinates (``make layout``). The OTA and the bit block come from one run
of ``layout/core.tcl``, which sources ``ota.tcl`` and ``bitblock.tcl``.
Each of the other five cells has its own script, which ``layout/draw.tcl``
runs in a folder of its own, writing ``build/layout/CELL.gds``. The scripts
share their geometry helpers (``layout/geometry.tcl``), the OTA's rows and
routing channel, which the comparator reuses (``layout/rows.tcl``), and the
device helpers of the bias and the ladder (``layout/devices.tcl``). Every port
is labelled on metal in the cell's top level. The cells are not yet placed
side by side in one macro, so the wires between them are still estimated
in ``spice/adc_analog.spice``.

.. image:: bitblock_layout.png
   :width: 60%

Bit block
---------

The cell is 262.2 um by 336.0 um. The OTA sits at the bottom, centred on
the vertical axis. Above it are the switch rows (NMOS row, a channel of net
tracks, PMOS row, each with its own substrate or well tap row), and above
those the two capacitor arrays. The p side lies left of the axis and the n
side is its mirror image.

Each side has a 4 x 4 array of 23 um by 23 um MIM units at a 32 um pitch.
The four working units sit in the middle in common centroid, A1 B1 over
B2 A2, and the twelve around them are dummies with both plates on a grounded
Metal5 ring. Top plates (the OTA side) are joined on TopMetal1. Where a
top-plate route passes a unit of the other pair, a grounded TopMetal1 shield
runs between them, and in the channel the top-plate and OTA input tracks
run between grounded shield tracks. The extracted coupling between the top
plates of pairs A and B is 1.3 fF, and from a top plate to the other pair's
bottom plates at most 0.7 fF. Each top plate carries 40 to 55 fF to VSS from
the shields, which the OTA input sees.

All switch lines, the supplies, ``pd``, ``vcm``, ``vrefp``, ``vrefn``,
``vinp`` and ``outp`` are Metal3 pins on the left edge, and ``vinn`` and
``outn`` on the right edge. ``vbn``, ``vbp`` and the CMFB phases are taken on
the OTA's own bottom pins.

OTA
---

.. image:: ota_layout.png
   :width: 45%

The OTA is 160 um by 115.3 um. Two NMOS rows sit in a substrate tap ring on
VSS, then a Metal3 routing channel, then two PMOS rows in an n-well tap ring
on AVDD. The Miller capacitors, their nulling resistors and the CMFB
capacitors sit on top. Each Miller capacitor is 34 um wide and 46 um tall,
so that it grew upwards and the cell kept its width. Each device of the p half has its n-half counterpart
drawn as its mirror image about the axis.

The input pair is eight interdigitated units with shorted dummies at both
ends. The folding current sources are interdigitated across the axis with a
dummy at each outer end, and the tail, the sinks and the vbn mirror sit side
by side. The cascodes and the second-stage loads are mirrored pairs but are
not interdigitated, because the 22 fingers of each load would not fit in
the width.

Checks of the core
------------------

``signoff run signoff/bitblock.toml`` judges both cells: the kit's DRC deck,
an LVS match in Magic and netgen, a capacitance-only extraction, and
``residue_settling`` at every corner on the extracted netlist. Its bench,
``benches/bitblock_alone_settle.sp``, simulates the bit block alone. A 4 uA
reference into one diode of each mirror's unit stands in for the bias cell,
a 4 by 2 um NMOS gate of each comparator on each output, and PWL sources behind
1 kOhm for the clock generator. Those lines follow the decode of
``doc/core.rst`` with the edge times of the clock generator's schematic at
typical, and ``scripts/switch_lines.tcl`` writes them (``make lines``). The
converter's own settling row in ``signoff/demica.toml`` runs the same core
inside the analog core with the transistor clock generator. Both configurations simulate signoff's own extraction with the parallel fingers of
each device merged (``make extracted``).
Density and antenna rules are not run on the core.

========= ========== ======================================= ============
Cell      Area       LVS                                     DRC
========= ========== ======================================= ============
ota       19,213 um2 63 devices and 14 ports match           no violation
bitblock  92,499 um2 match, with the OTA inside              no violation
========= ========== ======================================= ============

These are from ``signoff run signoff/bitblock.toml`` on the drawn cells as
committed, with the Miller capacitors at 34 by 46 um and the power-down cut 36 um wide
(commit a995a7b).

Planted layout fault
--------------------

``tests/faults/bitblock_output_crossed.patch`` gives the ``outp`` entry of
the OTA pin routes in ``bitblock.tcl`` the n side's sign, so ``outp`` is
shorted to ``outn``. The layout stays DRC clean, and the LVS check of
``signoff/bitblock.toml`` must fail on it.

Comparator
----------

.. image:: comparator_layout.png
   :width: 45%

The comparator is 70.0 um by 47.2 um and uses the OTA's scheme of rows
and channel, with two NMOS rows and one PMOS row. Each input device is two
2 by 2 um units, one on each side of the cell's axis, so the quad is in
common centroid (inp inn refp refn, then its mirror image) with a shorted
dummy at each end. The quad's buses are stacked so that each left net has
the mirror image of its right counterpart's neighbours, with a ``vss``
line on both sides of each stack. The tail, the latch, its reset devices
and the two inverters that read it are mirror pairs about the axis. The
strobe and PD logic sits at the left end with its pins and the output
latch at the right end, and their trunks run at the top of the channel,
away from the input trunks at the bottom. The NMOS rows sit in a
substrate ring on VSS and the PMOS row in an n-well ring on AVDD. Both
comparators of the core are instances of this cell.

The matching was checked on the extraction by comparing each left net's
wiring capacitance with its mirror's, and by comparing the extracted
threshold with the schematic's at each corner (Design failures,
"Comparator threshold error").

Ladder
------

.. image:: ladder_layout.png
   :width: 60%

The eight 1 by 19 um rppd units stand in one row at a 2 um pitch, with a
dummy at each end whose ends are tied to VSS. Neighbours are joined at
alternate ends, so the string starts and ends at the bottom and both taps
sit on the top edge, three units in from either end, as mirror images
about the row's centre. The PD switch and its inverter sit at the foot,
beside the last unit's lower end, and the two 40 by 40 um tap capacitors
stand left and right of the row, ``tap_hi``'s on the left.

Bias
----

.. image:: bias_layout.png
   :width: 45%

The NMOS mirror of the beta multiplier is drawn as 2 by 2 um fingers in
common centroid, the eight fingers of the wide device in four pairs around
the two of the diode, with a dummy at each end. The PMOS mirror is
interdigitated A B B A between 3.6 by 1 um dummies. The 0.5 by 40 um
resistor lies across the top of the cell between two dummies of its size,
each tied to VSS at both ends. The start-up branch and the PD switches sit
at the left end of each row.

Clock generator
---------------

.. image:: clockgen_layout.png
   :width: 100%

The clock generator is one NMOS row below a routing channel and one PMOS
row above it. Its gates are calls to a few gate procedures in the
schematic's order: clock buffers and input latches on the left, then the
delay line, the phase, blank, strobe and equaliser gates, the decode, and
the line drivers at the right end, next to the bit block. Each gate's NMOS
and PMOS start in one column. NMOS terminals rise on Metal2 and PMOS
terminals fall on Metal4 to a Metal3 track of their net, so the verticals
of the two rows never meet. The 38 outputs keep a track each and leave the
right edge in the order of the bit block's switch lines, with the phases
and the strobe below them, and the other nets share 22 tracks. The rails
are Metal1 over a substrate tap row on VSS and an n-well tap row on DVDD.

Level shifter
-------------

.. image:: level_shifter_layout.png
   :width: 30%

The level shifter's nine devices sit in an NMOS row and a PMOS row with
their gates facing a channel of four tracks. The DVDD inverter's PMOS has
an n-well of its own, 3 um from the AVDD well. Sources reach their rails
on Metal1, drains cross them on Metal2 to a bus of their net beyond, and
one Metal4 riser at the right end joins each net's two buses and track.

Checks of the other cells
-------------------------

Each of the five cells has its own configuration,
``signoff/CELL.toml``, which includes ``signoff/cells.limits.toml`` for
the kind, the kit and the three corners. It runs the kit's DRC deck, an
LVS match, a capacitance-only extraction with the parallel fingers merged
(``make extracted``), and the cell's own row at every corner on that
extraction. The rows and their limits are in ``doc/core.rst``, "Rows of
the drawn cells". Density and antenna rules are not run.

In the README's last whole check (commit db39b51) every one of these
passed DRC with no violation and matched its schematic in LVS:

============== ========== ==================== ======================
Cell           Area       Size                 Row at every corner
============== ========== ==================== ======================
comparator     3,301 um2  70.0 um by 47.2 um   missed at slow_cold
ladder         4,462 um2  108.3 um by 41.2 um  met
bias           1,631 um2  52.4 um by 31.2 um   met
clockgen       10,990 um2 244.3 um by 45.3 um  met
level_shifter  257 um2    18.3 um by 14.1 um   met
============== ========== ==================== ======================
