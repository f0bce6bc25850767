Analog core
===========

The core (``adc_analog``) is the bit block with its OTA, two comparators,
the reference ladder, the bias, the clock generator and the PD level
shifter. The sequencer drives it through six registered lines and reads
the two comparator latches. This page gives the cell ports and the switch
plan that the clock generator decodes.

Cell ports
----------

Ports are listed in the order of the ``.subckt`` line.

============= =====================================================================================
Cell          Ports
============= =====================================================================================
bias          avdd vss pd vbn vbp
ota           avdd vss pd vbn vbp vcm ph1 ph1_b ph2 ph2_b inp inn outp outn
comparator    avdd vss pd strobe inp inn refp refn out
ladder        avdd vss pd vrefp vrefn tap_hi tap_lo
clockgen      dvdd vss pd clk run smp xfer sel_a dac_up dac_dn ph1 ph1_b ph2 ph2_b strobe
              a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b
              a_up a_up_b a_dn a_dn_b a_mid a_mid_b
              b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b
              b_up b_up_b b_dn b_dn_b b_mid b_mid_b clr clr_b eq
bitblock      avdd vss pd vbn vbp vcm vrefp vrefn vinp vinn ph1 ph1_b ph2 ph2_b
              (the 32 switch lines of clockgen from a_tv to eq, in the same order) outp outn
level_shifter avdd dvdd vss pd pd_avdd
============= =====================================================================================

``pd`` is high in power-down and comes from the DVDD domain. The
``level_shifter`` shifts it once to the AVDD level as ``pd_avdd``, and
that is the ``pd`` of the bias, the bit block with its OTA, the ladder and
both comparators. Only the clock generator takes ``pd`` at the DVDD level.
Each AVDD cell buffers its ``pd`` again before it reaches a PMOS gate.
Since that input swings to AVDD, no PMOS keeps any gate drive in
power-down whichever supply is higher, and AVDD and DVDD may come from
separate regulators, each between 1.08 and 1.32 V.

``vbn`` is the gate of an NMOS that sinks the reference current and
``vbp`` the gate of a PMOS that sources it. The OTA is non-inverting from
``inp`` to ``outp``: outp minus outn is A times (inp minus inn).

The comparator output ``out`` goes high at a strobe when inp minus inn
exceeds refp minus refn, and holds until the next strobe. The upper
comparator sees the OTA outputs on (inp, inn) and the taps on
(refp, refn) = (tap_hi, tap_lo), so it decides at +Vref/4. The lower one
has its signal inputs swapped and decides at -Vref/4.

OTA common mode
---------------

The OTA is a folded cascode with a Miller second stage. Its switched-capacitor
common-mode feedback holds the outputs at VCM. While ``ph1`` is high the
store capacitors ``XCSP`` and ``XCSN`` take VCM on their top plates and
``vcmref`` on their bottom plates, and while ``ph2`` is high they sit beside
the sense capacitors ``XCFP`` and ``XCFN``, between each output and
``vcmfb``. In the steady state the mean of the outputs is then VCM plus
the difference between ``vcmfb`` and ``vcmref``. ``vcmfb`` drives the control
NMOS ``XMCI``, whose current the diode ``XMCD`` mirrors three times into
``XMCP`` and ``XMCN`` at the fold nodes, beside the fixed sources ``XMTP``
and ``XMTN`` on ``vbp``. ``vcmref`` is the gate of the diode ``XMRN``, fed
from ``XMRP`` on ``vbp``, and is sized so that ``XMCI`` at ``vcmref`` carries
what the fold nodes need when every PMOS on ``vbp`` carries its design
current. The outputs then sit at VCM to within the mismatch between the
two branches.

Every PMOS source of the OTA hangs from ``avdd_on``, behind the
power-down cut ``XMCUT``, while ``vbp`` comes from the bias cell, whose own
cut is sized for its own current. Any drop across the OTA's cut beyond
the bias cell's therefore takes gate drive from every ``vbp`` device of
the OTA. ``XMRP`` and ``XMTP`` lose current, the fold nodes need more from
``XMCP``, and ``vcmfb`` must rise above ``vcmref`` to give it. In the
schematic this moves the output common mode by about 4 mV for each mV of
extra drop. ``XMCUT`` is 36 um wide, so that at 134 uA it drops no more
than the bias cell's cut. The outputs sit at the common modes below at the
residue instants, as ``adc_dc``'s bit block deck printed them, and the
comparator thresholds there follow.

========================= ============ ============ ============
Figure                    typical      slow_cold    fast_hot
========================= ============ ============ ============
Output common mode        596.2 mV     588.4 mV     609.7 mV
Thresholds                +/-102.55 mV +/-112.45 mV +/-92.25 mV
========================= ============ ============ ============

These are from ``adc_dc`` in the README's last whole check. The comparator
threshold still follows its input common mode, which the comparator's own
row will judge once it is drawn.

PD level shifter
----------------

The ``level_shifter`` inverts ``pd`` on DVDD and drives a cross-coupled
pair of PMOS loads on AVDD through two NMOS, one gated by ``pd`` and the
other by its complement. In power-down the NMOS on ``pd`` holds one side
of the pair at VSS, the load that this turns on holds the other side at
AVDD, and an inverter on AVDD drives ``pd_avdd`` high from the low side.
With PD low the pair rests the other way round. In either state every
device is off or on with no voltage across it, so only leakage flows,
whichever supply is higher. The NMOS are 1 by 0.13 um and the loads 0.3
by 0.5 um, so that the NMOS overcome the loads at ss and 0 C with DVDD at
1.08 V and AVDD at 1.32 V.

Without DVDD both NMOS are off. A keeper NMOS of 0.3 by 1 um, gated by the
side that is high in power-down, then pulls the other side low, so the
pair comes up with ``pd_avdd`` high and the bias stays cut. Without AVDD
the analog cells have no supply and the DVDD inverter draws only leakage.
With AVDD up and DVDD down, though, the clock generator drives no line, so
the PMOS of every bit-block switch conducts and VREFP, VREFN, VCM, VINP and
VINN draw current into the plate pull-downs until DVDD is up. Bring DVDD up
no later than AVDD, or leave the references and inputs undriven until it
is.

The ``level_shifter`` bench loads the shifter with the first PD inverters
of the analog cells and the bit block's PD pull-downs, ramps the supplies
in both orders with PD high and then takes PD low for 1 us. At every
corner and supply pair below (``signoff sim``, schematic), ``pd_avdd``
held AVDD within 0.2 mV with PD high, also while DVDD was still missing
and once a late AVDD had passed 0.7 V, and stayed under 5 uV with PD low.
Delays run from the middle of the PD edge to the middle of the
``pd_avdd`` edge. The AVDD current with PD high includes the gate leakage
of the loads, about 25 of the 28.7 nA at fast_hot, where the same deck
without the loads gave 3.5 nA (plain ngspice).

=================== ====== ====== ======== ======== ============ ============= ============ =============
Run                 AVDD   DVDD   PD fall  PD rise  AVDD, PD low AVDD, PD high DVDD, PD low DVDD, PD high
=================== ====== ====== ======== ======== ============ ============= ============ =============
typical (tt, 27 C)  1.2 V  1.2 V  0.87 ns  0.33 ns  0.18 nA      3.3 nA        0.04 nA      0.03 nA
slow_cold (ss, 0 C) 1.08 V 1.08 V 1.29 ns  0.49 ns  0.01 nA      0.37 nA       0.005 nA     0.0003 nA
slow_cold           1.32 V 1.08 V 0.94 ns  0.40 ns  0.01 nA      1.2 nA        0.005 nA     0.0003 nA
slow_cold           1.08 V 1.32 V 1.20 ns  0.42 ns  0.01 nA      0.37 nA       0.02 nA      0.0005 nA
fast_hot (ff, 70 C) 1.32 V 1.32 V 0.64 ns  0.22 ns  7.3 nA       28.7 nA       0.63 nA      1.7 nA
fast_hot            1.32 V 1.08 V 0.71 ns  0.28 ns  7.3 nA       28.7 nA       0.37 nA      1.4 nA
fast_hot            1.08 V 1.32 V 0.82 ns  0.26 ns  6.3 nA       10.5 nA       0.63 nA      1.7 nA
=================== ====== ====== ======== ======== ============ ============= ============ =============

Switch plan
-----------

Each side of the bit block has two pairs, A and B, of two equal
capacitors. The OTA-side (top) plates of a pair meet at one node, and
the bottom plates of the first and second capacitor are switched apart.
On the p side the top plates reach ``inn`` and the bottom plates reach
``outp``, which closes the loop negatively. The n side is the mirror.

====== =======================================================
Line   Switch it closes (p side, n side mirrored)
====== =======================================================
a_tv   pair A top plates to VCM
a_ta   pair A top plates to the OTA input
a_b1o  pair A first bottom plate to the OTA output
a_b2o  pair A second bottom plate to the OTA output
a_bi   pair A bottom plates to VINP (input gates)
a_up   pair A second bottom plate to VREFP (n side VREFN)
a_dn   pair A second bottom plate to VREFN (n side VREFP)
a_mid  pair A second bottom plate to VCM
b_*    the same for pair B, which has no input gates
clr    OTA input to its own output, each side
eq     OTA inputs to each other (equaliser)
====== =======================================================

The clock generator forms two non-overlapping phases from CLK. ``ph1``
is the amplify phase, CLK high less the non-overlap after the rising
edge, and ``ph2`` is CLK low less the non-overlap after the falling
edge. A blank of the same length follows every rising edge, and every
switch that acts in the amplify state is open during it. That makes
each change at a rising edge break before make, and covers the delay of
the sequencer lines, which change just after that edge. The six sequencer
lines reach the decode through latches that pass only while the late blank
is on, and in power-down, and hold otherwise. A sequencer line that arrives
before the late blank has started therefore waits for it, whatever the
sequencer's own delay. The blank of the
top-plate lines (``a_ta``, ``b_ta``, ``clr``) starts at the rising edge
and that of the bottom-plate lines 3 to 5 ns later, so the OTA input
is cut off before any bottom plate lets go. Inside the blank ``eq``
shorts the two OTA inputs for 7 to 9 ns, so whatever differential charge
the opening switches left there is gone before the next pair's top plates
close. Otherwise that charge is added to the next pair's sample. The top-plate
lines (``a_tv``, ``b_tv``) open at the falling edge, and the bottom-plate
lines a few nanoseconds later. The strobe rises 4 to 6.5 ns after
the falling edge and falls 3 to 5 ns after the next rising edge, once the
top-plate lines are open, so the comparators' reset kick does not reach
the charge held on the OTA input. These times span the three corners of
``clockgen_gaps`` on the extracted clock generator in the README's last
whole check.

With ``idle = (smp or not run) and not pd``, ``amp_a = run and sel_a and
not smp`` and ``amp_b = run and not sel_a and not smp``:

====== ================================================================
Line   Closed when
====== ================================================================
a_tv   (idle or amp_b) and ph1, opening early
a_bi   idle and ph1, opening late
a_b1o  (amp_b and ph1, opening late) or (amp_a and not blank)
a_b2o  (amp_b and ph1, opening late) or (amp_a and xfer and not blank)
a_ta   amp_a and not blank
a_up   amp_a and not xfer and dac_up and not blank
a_dn   amp_a and not xfer and dac_dn and not blank
a_mid  amp_a and not xfer and not dac_up and not dac_dn and not blank
b_tv   amp_a and ph1, opening early
b_b1o  (amp_a and ph1, opening late) or ((amp_b or idle) and not blank)
b_b2o  (amp_a and ph1, opening late) or (idle and not blank)
b_ta   (amp_b or idle) and not blank
b_up   amp_b and dac_up and not blank
b_dn   amp_b and dac_dn and not blank
b_mid  amp_b and not dac_up and not dac_dn and not blank
clr    idle and not blank
eq     late blank, for about 5 ns from its start
====== ================================================================

Every line is low in power-down, and so are ``ph1``, ``ph2`` and the
strobe. The ``_b`` lines are the complements, high in power-down.

Sequencer lines
---------------

====== ==================== ===================================================
Line   Cycles high          Meaning
====== ==================== ===================================================
run    from READY on        the converter runs; low in the wake-up hold
smp    11 and 0             pair A tracks VIN, pair B is cleared around the OTA
xfer   1                    pair A gives gain 1 with both capacitors flipped
sel_a  1, 3, 5, 7, 9        pair A is the feedback pair
dac_up 2 to 10              the last decision was +1
dac_dn 2 to 10              the last decision was -1
====== ==================== ===================================================

Rows of the drawn cells
-----------------------

Each drawn cell other than the bit-block core has a configuration of its
own in ``signoff/`` with one row on that cell alone, judged on its
extracted netlist at the three corners. These rows are the project's own.
Each limit below comes from the budget that the cell serves in the
converter.

=========================== =============== ========================== =========================================
Row                         Limit           Bench                      What it judges
=========================== =============== ========================== =========================================
bias_alone_startup          at most 1 us    ``bias_alone_startup``     reference current within 1 % after PD
                                                                       falls or the supplies ramp
comparator_threshold_error  at most 20 mV   ``comparator_threshold``   trip point against refp minus refn,
                                                                       worst of 10 mismatch samples
ladder_threshold_error      at most 5 mV    ``ladder_taps``            tap_hi minus tap_lo against Vref/4
clock_break_before_make     at least 0.01   ``clockgen_gaps``          smallest gap between two switches that
                            ns                                         may not be closed together
level_shifter_parked        at least 0.9    ``level_shifter``          lowest ``pd_avdd`` with PD high, as a
                                                                       share of AVDD
=========================== =============== ========================== =========================================

The wake-up gives the bias the first microsecond after PD falls to come
within 1 % of its final current, and the OTA, its common-mode feedback and
the ladder have the rest of the time until READY. ``bias_alone_startup``
holds the bias alone to the same 1.0 us as the converter's locked
``bias_startup`` row. Its bench loads ``vbn`` and ``vbp`` with kit MOS
standing for the OTA's ten gates on them, the only gates on those nets,
and with the estimated wire loads of ``spice/adc_analog.spice``.

The 1.5-bit redundancy corrects a decision taken up to Vref/4 from its
ideal threshold, which is 100 mV at the residue. The comparators and the
ladder together get 25 mV of that, and the rest is left to the OTA's
offset and settling. The ladder takes 5 mV and the comparator 20 mV, which
is tighter than the 30 mV at three sigma that the plan gave the comparator
alone. The upper comparator decides at tap_hi minus tap_lo and the lower
one at its negative, so ``ladder_taps`` judges that one difference against
(vrefp minus vrefn)/4, at the first strobe after PD falls and in the
steady state, and takes the worse. Each tap carries the gates of both
comparators' reference pairs.

A transmission gate conducts while its line is above DVDD/2 or its
complement below it, so either counts as closed. ``clockgen_gaps`` drives
the clock generator alone through every state of the decode, with each
line loaded by kit MOS of the bit block's switch sizes and a wire load
equal to that net's extracted capacitance in the bit block. It judges 25
pairs: ``ph1`` with ``ph2``; ``a_tv`` with ``a_ta`` and ``b_tv`` with
``b_ta``; ``a_ta`` with ``b_ta`` and with ``clr``; ``eq`` with ``a_ta``,
``b_ta`` and ``clr``; ``a_b1o`` with ``a_bi``; every two of ``a_b2o``,
``a_bi``, ``a_up``, ``a_dn`` and ``a_mid``; and every two of ``b_b2o``,
``b_up``, ``b_dn`` and ``b_mid``. ``b_ta`` with ``clr`` and the output
switches among themselves close together by design in idle and amp_b. Any
gap above zero keeps the nodes apart, and 10 ps is the resolution asked of
the measurement. The same bench prints the blank, the late blank's delay,
the equaliser pulse and the strobe's delays that the switch plan above
quotes.

PD reaches every AVDD cell as ``pd_avdd``, and each buffers it once more
before a PMOS gate. A PMOS whose gate sits within a tenth of AVDD of its
source has under 0.14 V of gate drive, well below its threshold, so
``level_shifter_parked`` asks for at least 0.9 of AVDD on ``pd_avdd``
with PD high in all three supply orders of its bench, AVDD alone
included.
