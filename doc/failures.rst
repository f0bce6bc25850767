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
(``signoff run signoff/bitblock.toml``). The residue slope error rose
with it. Three ``bitblock_dc`` runs at typical, started together on one
machine, gave 0.0452 % before the change, 0.0754 % with the taller
capacitors and 0.0756 % with the sequencer line latches as well, mostly
pair B's slope going above 2 (2.0015 against 2.0009), and took 563 s,
590 s and 633 s. ``adc_dc`` at fast_hot then gave
57.49 dB (``signoff sim``, core extracted), so the row is still short
there (``signoff/pending``).

Model agreement on its limit
----------------------------

The ``adc_dc`` bench gave a model agreement of exactly 1.000 LSB at
slow_cold and fast_hot, on its limit, and 0.838 LSB at typical. At
slow_cold and fast_hot the transistors gave one code less than the model at
-0.1015, -0.0985 and -0.0305 V, and at slow_cold the codes were 32, 381,
385, 472, 638, 642, 836 and 991 on transistors against 32, 382, 386, 473,
638, 642, 836 and 991 on the model.

The block simulations behind the model left out three things that the
converter has. We measured each at slow_cold, core extracted, with
``bitblock_dc`` at both line timings and with the decks that are now in
``adc_dc``.

1. ``bitblock_dc`` drives the sequencer lines 2 to 3 ns after each rising
   clock edge, while in the converter they reach the core 0.585 ns after
   CLK, through the sequencer's bridges and buffers. With the lines at that
   delay the cycle-1 gain fell from 0.99955 to 0.99780, pair B's slope from
   2.0005 to 1.9969 and pair A's from 1.9999 to 1.9974, which is 0.5 to
   0.7 mV at a 0.4 V residue.
2. ``bitblock_dc`` keeps both sub-DACs at mid, and the model took every step
   as Vref. With the converter's line timing the steps are 2.1 mV short on
   pair B and 1.8 mV short on pair A, up and down alike. That is 1.4 LSB at
   the input where the first step falls in cycle 2, and half as much for
   each cycle later.
3. The thresholds were found with the comparator inputs at 0.6 V. At the
   residue instants the OTA output sits at 636 mV, and there the
   thresholds are +/-70 mV instead of +/-100.3 mV. The digit correction
   hides this by itself, but it sends -0.0985 and +0.0985 V through a
   sub-DAC step in cycle 2.

We then ran ``benches/model_dc.sv`` with the slow_cold figures of those
runs. The line timing alone gave an agreement of 0.837 LSB, the line timing
and the sub-DAC steps 1.000 LSB, and only all three together gave the
transistors' eight codes.

A new deck, ``benches/bitblock_steps.sp``, takes four samples through cycle
1, a pair B cycle and a pair A cycle, with the sub-DAC up or down in the
pair A cycle of two of them and in the pair B cycle of the other two. It
gives the gains, slopes and offsets from the cycles at mid, each step as
its departure from its pair's line, and the OTA's output common mode.
``adc_dc`` now measures the line delay in the converter deck from READY
into the first cycle 2, runs the new deck with its lines at that delay, and
finds both thresholds at that common mode in 2.5 mV and then 0.2 mV steps.
The model takes an up and a down step for each pair, and a gain-2 cycle
gives slope * v + offset - step. ``bitblock_dc`` is unchanged and still
gives the slope rows.

Each corner was run once with ``signoff sim`` of ``adc_dc``, core extracted
and the other blocks as schematics. The block simulations finished inside
the transistor conversion, which took 16.6 minutes at slow_cold.

========================= ================ ================ ================
Figure                    typical          slow_cold        fast_hot
========================= ================ ================ ================
Line delay                0.509 ns         0.585 ns         0.491 ns
Output common mode        650.0 mV         636.3 mV         674.8 mV
Thresholds                +/-65.45 mV      +/-70.25 mV      +/-57.25 mV
Pair A step up, down      396.65, 396.66   398.22, 398.23   396.40, 396.40
Pair B step up, down      397.15, 397.15   397.87, 397.84   396.88, 396.88
Model agreement           0.000 LSB        0.000 LSB        0.000 LSB
========================= ================ ================ ================

The steps are in mV. At slow_cold and fast_hot both the transistors and the
model now give 32, 381, 385, 472, 638, 642, 836 and 991, and at typical
both give 32, 381, 385, 473, 638, 642, 836 and 991.

The two end inputs sit on code edges (32.5 and 992.5 on an ideal
converter), so the model's sample noise decides their codes. With the
slow_cold parameters in ``benches/model_dc.sv`` and seeds 2 to 6 in place
of 1 the agreement was 0.64 to 1.00 LSB, against 1.00 to 1.64 LSB with the
old parameters, and without noise 0.68 LSB against 1.00 LSB. At typical and
fast_hot the same seeds gave 0 or 1.00 LSB and no noise 0 LSB.

The model's SNDR fell to 56.41, 57.19 and 55.74 dB at typical, slow_cold
and fast_hot, from 57.91, 58.27 and 57.36 dB in the last whole check. Each
step is now 1 to 2 mV short of half its pair's slope times Vref, so the
model carries a small jump at every decision level into the tone. With the
lines at the converter's delay the slopes are also 0.16 % to 0.38 % low,
more than the 0.15 % that ``bitblock_dc`` is held to with its later lines,
and the thresholds at the OTA's output common mode use 30 to 43 mV of the
digit correction's 100 mV. Both belong to the design and are not mended
here.

Switch lines from PWL sources moved the residue slope
-----------------------------------------------------

To shorten ``bitblock_dc`` the clock generator was replaced by PWL switch
lines behind 1 kOhm, with the bias, ladder and comparators of the core. At
fast_hot the worse slope error went from 0.0339 % to 0.060 %. Lines that
took every edge's 50 % time and 20 to 80 % time from the clock generator
in the same deck still gave 0.0375 % for pair B and 0.0209 % for pair A,
against 0.0339 % and 0.0249 %. Behind 1 mOhm they gave 0.0427 %.

We recorded the 38 lines at the bit block's pins in the core deck and
drove the bit block with those waveforms. That gave 0.0337 % and 0.0250 %,
so the lines decide the whole difference. Putting the recorded waveform
back one line group at a time placed pair B's part on ``b_tv`` and
``b_tv_b``, the top-plate lines whose opening at the falling edge ends
pair B's sample. Their recorded edges alone took back 0.0070 of the
0.0089 points, the bottom-plate lines nothing, and each pair's slope
followed its own lines. At the opening edge the straight ramps were within
7 ps of the real ones from 20 to 80 %, and differ in the tails: ``b_tv`` reaches
5 % 46 ps later and ``b_tv_b`` 95 % 76 ps later, where both devices should
already be off. Adding points to a ramp without changing it moved the
slope error by 0.0013 points, which is the deck's own scatter at
reltol 1e-4. At reltol 1e-5 the clock-generator deck moved by 0.0003
points and the straight-edge deck kept its gap, so the gap is in the
waveform. At typical the straight edges behind 1 mOhm gave pair B
0.0526 % against 0.0452 %, and the recorded ``b_tv`` and ``b_tv_b`` edges
alone brought it to 0.0450 %.

Nothing in the design was changed. The slope rows keep the transistor
clock generator, because only the recorded waveforms reproduce it, and
those take as long to simulate as the clock generator. A line deck also
cannot repeat a mismatch sample, since the kit draws its mismatch once an
instance in netlist order and the clock generator's devices come before
the bit block's. All runs were ``bitblock_dc`` on the extracted core, at
fast_hot unless named, in plain ngspice on the deck that signoff wrote, with
the clock generator's lines put in its place for the line decks.

Sequencer lines ahead of the late blank
---------------------------------------

The model's block simulations showed the bit block's slopes 0.16 % to
0.38 % low when the sequencer lines reached the core as fast as in the
converter deck, about 0.5 ns after CLK, while ``bitblock_dc`` drives them
2 to 3 ns after it. With the clock generator's schematic alone at typical
and the sequencer lines 0.5 ns after CLK, every bottom-plate line that
closes in the new state (``a_b1o``, ``a_b2o``, ``a_mid``, ``b_b1o``,
``b_b2o``, ``b_mid`` and their complements) closed for 0.3 to 1.4 ns
right after the rising edge. The late blank only starts about 2 ns after
the edge, so a decode that changed before it let those lines through. With
the lines 2 to 3 ns after CLK no line pulsed.

Each of the six sequencer lines now enters the clock generator through a
latch that passes only while the late blank is on, and in power-down, and
holds otherwise. A line that arrives early then waits for the late blank.
``bitblock_dc`` with the sequencer lines at 0.45 to 0.55 ns gave the same
slope error as with 2 to 3 ns at fast_hot, 0.0656 % against 0.0656 %
(``signoff sim``, core extracted). At the bench's own timing the
latches moved the slope error at typical from 0.0754 % to 0.0756 %
(three ``bitblock_dc`` runs side by side on one machine, below the
Miller capacitor note). In ``adc_dc`` at slow_cold the bit block deck at the converter's
line timing now gives pair B 2.00106 against 2.0011 in ``bitblock_dc``,
the sub-DAC steps are within 1.1 mV of Vref instead of 2.1 mV, and the
model's SNDR went from 57.19 to 58.22 dB.
In the last ``make check``, with the latches, the model agreed with the
transistors within 0.919, 1.000 and 0.729 LSB at typical, slow_cold and
fast_hot, and its SNDR was 57.55, 58.22 and 57.16 dB.

OTA outputs above VCM
---------------------

At the residue instants the OTA's output common mode was 650.0, 636.3 and
674.8 mV at typical, slow_cold and fast_hot, against VCM at 600 mV, and the
comparator thresholds followed it to +/-65.45, +/-70.25 and +/-57.25 mV
(``adc_dc`` in the last whole check). The wake-up picture showed the
outputs near 0.65 V in idle as well.

An operating point of the OTA with its bias cell at typical, in unity
feedback with the switched-capacitor loop replaced by its settled value
(schematic, plain ngspice), put the outputs 42 mV high, so the fault was in
the DC currents. The power-down cut ``XMCUT``, 12 um wide, carried the
OTA's 116 uA and dropped 19.5 mV, while the bias cell's cut dropped 8.6 mV.
Every PMOS on ``vbp`` in the OTA then had 11 mV less gate drive than the
bias diode that set it and carried about a fifth less current. ``XMRP``
gave 1.59 uA instead of 2 uA, so ``vcmref`` fell, and ``XMTP`` gave 6.1 uA
instead of 8 uA, so the fold node needed 12.7 uA from ``XMCP``. ``vcmfb`` had
to sit 42 mV above ``vcmref`` to give it, and the outputs with it.

``XMCUT`` is now 36 um wide, drawn as four fingers of 9 um, and drops no
more than the bias cell's cut. The OTA grew from 18,445 to 19,213 um2, and
in the same operating point its supply current went from 116 to 134 uA. A transient of the OTA
with its clocked common-mode loop (schematic, plain ngspice) put the outputs
at -2.2, -11.4 and +11.4 mV from VCM at typical, slow_cold and fast_hot,
against +46, +32 and +70 mV before. In the converter the common mode and
the thresholds are now:

========================= ============ ============ ============
Figure                    typical      slow_cold    fast_hot
========================= ============ ============ ============
Output common mode, 12 um 650.0 mV     636.3 mV     674.8 mV
Output common mode, 36 um 596.2 mV     588.4 mV     609.7 mV
Thresholds, 12 um         +/-65.45 mV  +/-70.25 mV  +/-57.25 mV
Thresholds, 36 um         +/-102.55 mV +/-112.45 mV +/-92.25 mV
========================= ============ ============ ============

The 36 um figures are from ``adc_dc`` in the last whole check. The
thresholds now sit within 12.5 mV of +/-Vref/4, and the digit correction
keeps its margin on both sides.

Slope deck stopped at the fifth clock edge
------------------------------------------

To shorten ``bitblock_dc`` we tried the trapezoidal rule, ngspice's KLU
solver, a relative tolerance of 2e-4 and a 20 ns step limit in place of
Gear, the default solver, 1e-4 and 10 ns. At typical the trapezoidal rule
took 7,325 accepted time points against 10,030 with Gear, 2e-4 took 7,982,
and KLU cut the factor time of a run from 34 to 9 seconds. No setting moved
the slope error by more than 0.0009 points at any corner. But runs with
these settings stopped with a time step too small, every one at 4.266 us,
where the clock source starts its rising edge 5. One of ten mismatch
samples at typical on the trapezoidal rule with KLU, one of three on
2e-4 with KLU, and two of the 33 runs of a whole check on 2e-4 and 20 ns
without KLU (slow_cold sample 10 and fast_hot sample 2). With KLU every run
also warned of a singular matrix at the OTA's nulling resistor
(``x1_comp_n``), which the default solver never did.

The slope deck keeps Gear, 1e-4 and a 10 ns step limit, and is shortened
by the periods it simulates (README, Sign-off time). It takes KLU alone,
which ran the two runs above and all 33 runs of a whole check to their
end, moving no slope error by more than 0.00016 points. The singular
matrix that KLU reports comes once a run, before the operating point, at
a node that changes from run to run, and gmin stepping then solves it.

Model held to a noiseless transient with noise
----------------------------------------------

``model_agreement`` compared the model with sample noise (kT/C, seed 1)
against a transient that has none. The two end inputs sit on code edges,
so one noise draw moved the endpoint line and the agreement with it
(Model agreement on its limit). The model that is held to the transistors
now runs without noise, and ``model_error_lsb`` is that comparison. The same
comparison with the sample noise is printed as ``model_noise_error_lsb``,
and the tone keeps its noise.

========================= ============ ============ ============
Figure                    typical      slow_cold    fast_hot
========================= ============ ============ ============
model_error_lsb           0 LSB        0 LSB        0 LSB
model_noise_error_lsb     0 LSB        0.838 LSB    0 LSB
========================= ============ ============ ============

Both are from ``adc_dc`` in the last whole check. At slow_cold the noise
draw moved the model's code at 0.375 V from 993 to 992, a code edge, and
the endpoint line with it.

Layout fault refused by its own build
-------------------------------------

Once ``signoff/bitblock.toml`` simulated the merged extraction, its layout
fault was built with ``make layout extracted``. signoff's extraction refuses a
layout that does not match its schematic, so the build itself stopped on the
crossed outputs and the fault counted as not caught. The fault is built with
``make layout`` again, and LVS reads the crossed layout itself.

Converter deck lost its sequencer in a path with capitals
---------------------------------------------------------

A whole check from a clone in a folder whose name held capitals gave code 0
for every input of ``adc_dc`` at typical, and its line delay deck never saw
``run`` rise at the other corners. ngspice lowercases the ``sim_args`` of a
``.model`` line, so Icarus was handed a path that does not exist and the
sequencer ran with no inputs or outputs. Decks that signoff writes itself
name the image inside the run folder and were not touched. ``adc_dc`` now
copies ``build/sequencer.vvp`` into each run folder and names it there.

Level shifter stripes under the minimum area
--------------------------------------------

The first DRC of the drawn ``level_shifter`` found four Metal1 and six
Metal2 pieces under the kit's minimum areas (M1.d, M2.d). A device of
0.3 or 0.5 um width gets stripes from the kit's generator that are too
short alone, and our wiring lengthened only the side of each stripe that it
used. Every stripe is now carried beyond its diffusion on both metals. The
first fix put the output PMOS's drain stripe 0.1 um from the AVDD rail
(M1.b), so a stripe is lengthened on Metal1 only where the device is
narrower than 0.7 um.

Narrow devices under the minimum metal areas
--------------------------------------------

The first DRC runs of the ladder, the bias and the clock generator, like
that of the level shifter above, found Metal1 or Metal2 pieces under the
kit's minimum area (M1.d, M2.d) and, on the clock generator's 0.3 um NMOS,
a Via1 with 5 nm of Metal1 around it (V1.c). The kit generator's stripes on
a device under 0.5 um wide are too short for the area rules, and a via at
the middle of such a stripe has no room. Each script now carries narrow
stripes beyond their diffusion, on the side away from the gate contact,
and places the clock generator's stripe vias 0.2 um below the diffusion's
top. In the ladder the first lengthening reached the gate contact pad
(M1.b), so it now stops at the middle of the diffusion.

Ladder switch comment
---------------------

The ladder schematic said that the PD switch at the foot of the string
has under 1 % of a unit's resistance at slow_cold. The extracted
``ladder_taps`` bench gives a tap error that corresponds to about 9 % at
slow_cold and 3.4 % at typical. The error stays far inside its 5 mV, so
no size changed, and the comment now gives the measured effect.

Comparator threshold error
--------------------------

The comparator's own row holds its trip point within 20 mV of refp minus
refn over 10 mismatch samples at each corner. With the schematic's sizes
it failed at slow_cold by far, 13.2 mV of systematic error and 8.4 mV of
mismatch sigma. Its tail of 0.5 by 1 um left the pairs near weak
inversion, so the threshold followed the 11.6 mV between the OTA's output
common mode and the taps' one by 1 mV per mV. We made three attempts.

1. The input devices went from 2 by 1 um to 4 by 2 um, the latch from
   1 by 0.26 um to 2 by 0.5 um and the tail to 4 by 0.13 um. The threshold
   now moves 0.4 mV per mV of common-mode difference. On the extracted cell
   the worst sample gave 19.04, 20.21 and 15.41 mV at typical, slow_cold
   and fast_hot. This is the committed cell.
2. An 8 um tail gave 16.35 mV at slow_cold on the schematic against
   16.3 mV with the 4 um one, no gain, and was not kept.
3. A latch of 4 by 1 um lowered the mismatch sigma at slow_cold on the
   schematic from 5.07 to 4.64 mV. Drawn in the first cut's layout it
   moved the extracted threshold 6 mV further from the schematic's. With
   the quad's drops drawn as mirror images and each right net on its left
   counterpart's track it moved 17 to 24 mV the other way, 23.7 mV at
   fast_hot. Neither was kept.

The extraction shows why the layout matters so much. The threshold moves
15 to 20 mV for each fF between the two drain nodes. In the committed
cell the drains carry 24.17 and 23.03 fF, and ``enable``, from the strobe
logic at the left end, couples 1.21 fF to one drain and 0.53 fF to the
other. The row stays pending at 20.21 mV. A layout that balances the
drain and latch nodes to a tenth of a femtofarad, with the strobe logic
split about the axis, is the next step.

Other faults met while drawing the comparator
---------------------------------------------

A ring tie's via stack landed on the ``pd`` pin's Metal2 and shorted
``vss`` to ``pd``, which LVS found. Ties are now drawn after the pins and
keep 0.8 um clear of them. In a group that mixed 0.5 and 2 um devices the
narrow devices' gate vias fell short of the gate bus above the widest, so
every gate is now carried up to that common level. The first cut's
extraction put the threshold at 87 mV against 104 mV on the schematic at
typical, because the two drains had different neighbours in the channel.
A mirror-symmetric bus order for the quad, with a ``vss`` line on both
sides of its bus stacks, brought it within 1 to 5 mV of the schematic.

Stale layout after a script error
---------------------------------

Magic exits with status 0 when its script stops on an error, so a broken
``layout/comparator.tcl`` left the previous ``build/layout/comparator.gds``
in place and ``make`` went on with it. Two LVS passes and one mismatch run
were made on that old layout before the Magic log showed the error. The
layout rules now delete the old GDS first, so a script that stops leaves
no layout and the build fails.
