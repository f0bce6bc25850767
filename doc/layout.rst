Drawn core
==========

The bit block and its OTA are the only drawn cells of DEMICA. Both come
from one Magic run of ``layout/core.tcl``, which sources ``ota.tcl`` and
``bitblock.tcl`` and writes ``build/layout/ota.gds`` and
``build/layout/bitblock.gds`` (``make layout``). Every device is a kit
generator cell, and the wiring is drawn by the scripts at fixed coordinates.
The bias, comparators, ladder and clock generator stay schematic.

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

Checks
------

``signoff run signoff/bitblock.toml`` judges both cells: the kit's DRC deck,
an LVS match in Magic and netgen, a capacitance-only extraction, and
``residue_settling`` at every corner on the extracted netlist. Its bench,
``benches/bitblock_alone_settle.sp``, simulates the bit block alone. A 4 uA
reference into one diode of each mirror's unit stands in for the bias cell,
40 fF on each output for the two comparator inputs, and PWL sources behind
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
