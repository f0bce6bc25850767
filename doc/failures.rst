Design failures
===============

Each entry is a fault that a bench or a test showed in the project's own
design, with its cause and the fix that went in.

Pair B gain 0.6 % low
---------------------

The first ``bitblock_dc`` run with the transistor clock generator gave a
residue slope of 1.988 for pair B and 1.996 for pair A, against 0.15 % at
most. The OTA had settled and its virtual-ground error was some 25 uV, so
the loss was charge, not gain.

At each rising edge every amplify switch opened at once. The bottom-plate
switches of the amplifying pair let go first, and their injection reached
the OTA input through that pair while its top plates were still on the
input. About 10 mV of differential charge was then left on the OTA input,
and the next pair took it into its sample when its top plates closed.

We made three changes to the clock generator, each run in
``bitblock_dc`` at typical outside sign-off.

1. A second blank, ``nbl``, started by the delayed clock ``d2`` about
   2 ns after the first. The top-plate lines (``a_ta``, ``b_ta``, ``clr``)
   keep the early blank and the bottom-plate lines take the late one.
   Pair B's cycle-2 output for a 0.20002 V input moved from 0.39763 V to
   0.39998 V, but the sign-off run then gave 0.18 % for pair A. About
   3 mV was still left on the OTA input, from the top-plate switches
   opening and from the comparators' reset kick at the same edge.
2. The strobe falls on ``d2n`` instead of the clock, so the comparators
   reset after the top-plate lines open. The kick was gone, but the
   top-plate switches alone still left about 5 mV.
3. An equaliser line ``eq``, high for about 5 ns inside the late blank,
   shorts the two OTA inputs through a 4 um NMOS. The OTA input is then
   within 1 uV at the end of the blank, and pair B gave 2.0011 and pair A
   2.0006 in single-point gains.

Clock generator lines fought their pull-ups
-------------------------------------------

The first ``wakeup`` run gave 360 uW of active power against 240 uW, and
206 uW of it on DVDD. Device currents averaged over two cycles of the
clock generator showed four gates (``a_b1o``, ``a_b2o``, ``b_b1o`` and
``b_b2o``) each passing about 68 uA from DVDD to VSS. Each is an AND-OR
gate of two terms, and its PMOS network had been drawn with the inputs of
one term in parallel instead of one input of each term, so it was not the
dual of the NMOS network. Whenever one term was true both networks
conducted, and the lines were held only by ratio.

The second and third PMOS of each gate swapped their gate inputs. Each
parallel PMOS pair now holds the two inputs of one term, so the pull-up is
the complement of the pull-down.

Branch report stopped on resistors
----------------------------------

``scripts/branches.tcl`` read every block of ngspice's ``show all : ids``
and stopped on the resistors and sources, whose currents ngspice prints as
question marks, so a listing of the whole core gave no report. Values made
of question marks are now left out, and any other value that is not a
number is still an error.

Branch report lost devices
--------------------------

The first ``pd_current`` run of the whole core reported 78 devices read
out of 544. ngspice cuts long device names to its column width, so many
transistors printed the same name, and the script kept one current per
name. It now keeps every device, and a test with two devices of the same
printed name holds it there.

Miller capacitor clamped to 30 um
---------------------------------

The kit's ``cap_cmim`` generator clamps w and l to 30 um, so the 34 um
Miller capacitors came out smaller than the schematic. They are generated
with ``wmax 34 lmax 34``. The deck's MIM area limit (MIM.g) is well above
that.

Nulling resistors missing in LVS
--------------------------------

The first OTA extraction had no ``rppd``. Magic writes the resistor body
without the EXTBlock layer (111/0) that marks it, so the kit's extraction
saw plain poly. A ``MASKHINTS_EXTBLOCK`` property, 0.18 um around the poly,
is set on each generated resistor cell in its own coordinates. Hints more
than about 45 um from the cell origin were clipped, which is why they are
not set in the OTA's coordinates.

Once the bit block was joined, its GDS again lost the two resistors. Magic
drops the pSD layer of an ``rppd`` body from every GDS written after the
first in one session, and ``core.tcl`` writes ``ota.gds`` first. The bit
block script adds a ``MASKHINTS_PSD`` hint to the same cells.

Generator pads too close
------------------------

The kit's MOS generator places its gate contact pad on Metal2 about
0.12 um from the source and drain Metal2 of 0.5 um wide devices (M2.b), and
its gate pads at 0.51 um pitch on multi-finger 0.13 um devices too close on
Metal1 (M1.b). Gates are generated without their via and taken up 0.45 um
before a via of our own, and the PD cut device is drawn as four
single-finger units. Lone landing pads and the 0.3 um wide pull-downs were
also under the minimum metal areas (M1.d, M2.d, M3.d) and were enlarged.

Stale cell loaded under the drawing
-----------------------------------

A saved ``ota.mag`` in Magic's working folder was loaded underneath a new
drawing and left a second ``vss`` port. Both scripts now empty their cell
after loading it.

PD buffer leaks with the supplies apart
---------------------------------------

``pd_current`` at ff and 70 C with AVDD at 1.32 V and DVDD at 1.08 V gave
1.58 uA of AVDD current in power-down, against 1 uA (``make review``, on
the schematic). The cut devices were off. The current flowed through the
first PD inverter of each AVDD cell, whose PMOS has its source at AVDD and
takes PD at the DVDD level, so 0.24 V of gate drive is left on it. The
``bias`` and the ``ota`` each passed 451 nA, the ``ladder`` 270 nA and each
``comparator`` 131 nA.

PD now reaches these cells through one level shifter on AVDD, so the first
inverter of each cell takes PD at the AVDD level and its PMOS is off. The
shifter is a cross-coupled PMOS pair driven by NMOS from PD and its DVDD
complement, and draws only leakage in either state. ``pd_current`` at ff
and 70 C then gave 0.179 uA of AVDD with AVDD at 1.32 V and DVDD at 1.08 V,
and 0.146 uA with the two swapped (``make review``, core extracted). The
host rule that both supplies come from one regulator was dropped.

Model comparator set after power-down
-------------------------------------

The first model scheduled each comparator output 3 ns after the falling
edge with a delayed non-blocking assignment, and PD cleared the outputs in
the same block. A PD that rose inside those 3 ns was overtaken by the
scheduled value, which left a comparator high in power-down. It was found
by reading the model while the sequencer bench was written, since that bench
raises PD 100 ns after an edge. The strobe now waits its 3 ns and sets the
outputs only while PD is low, and a separate block clears them on either PD
edge.

Drawn OTA lost phase margin and gained noise
--------------------------------------------

Drawing the OTA cost it about 6 degrees. The cycle-1 loop of ``ota_ac``
went from 69.7 degrees on the schematic to 63.5 degrees extracted at
fast_hot, against 60. Its noise peaked with it. At typical,
``benches/bitblock_noise.sp`` gave 159.5 uV rms at the cycle-1 output on the
schematic and 179.7 uV on the extracted OTA, and 192.6 uV against 209.7 uV
for a gain-2 residue, which left ``sndr`` at 57.91, 58.27 and 57.36 dB
against its 58 dB stretch.

The Miller capacitors were made 34 um wide and 46 um tall instead of
34 um square, 35 % more area, so that the cell kept its width. On the
extracted OTA the cycle-1 loop now has 74.0, 73.3 and 73.5 degrees at
typical, slow_cold and fast_hot, the unity-gain frequency at typical fell
from 16.9 to 12.8 MHz, and the noise deck gives 153.0 uV for cycle 1 and
179.8 uV for a gain-2 residue at typical (plain ngspice on signoff's
headers). The settling error at fast_hot stayed at 0.016 %
(``signoff run signoff/bitblock.toml``). ``adc_dc`` at fast_hot then gave
57.49 dB (``signoff sim``, core extracted), so the row is still short
there (``signoff/pending``).
