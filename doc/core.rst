Analog core
===========

The core (``adc_analog``) is the bit block with its OTA, two comparators,
the reference ladder, the bias and the clock generator. The sequencer
drives it through six registered lines and reads the two comparator
latches. This page gives the cell ports and the switch plan that the
clock generator decodes.

Cell ports
----------

Ports are listed in the order of the ``.subckt`` line.

============ =====================================================================================
Cell         Ports
============ =====================================================================================
bias         avdd vss pd vbn vbp
ota          avdd vss pd vbn vbp vcm ph1 ph1_b ph2 ph2_b inp inn outp outn
comparator   avdd vss pd strobe inp inn refp refn out
ladder       avdd vss pd vrefp vrefn tap_hi tap_lo
clockgen     dvdd vss pd clk run smp xfer sel_a dac_up dac_dn ph1 ph1_b ph2 ph2_b strobe
             a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b
             a_up a_up_b a_dn a_dn_b a_mid a_mid_b
             b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b
             b_up b_up_b b_dn b_dn_b b_mid b_mid_b clr clr_b eq
bitblock     avdd vss pd vbn vbp vcm vrefp vrefn vinp vinn ph1 ph1_b ph2 ph2_b
             (the 32 switch lines of clockgen from a_tv to eq, in the same order) outp outn
============ =====================================================================================

``pd`` is high in power-down and comes from the DVDD domain. Every AVDD
cell buffers it again on AVDD before it reaches a PMOS gate. ``vbn`` is
the gate of an NMOS that sinks the reference current and ``vbp`` the gate
of a PMOS that sources it. The OTA is non-inverting from ``inp`` to
``outp``: outp minus outn is A times (inp minus inn).

The comparator output ``out`` goes high at a strobe when inp minus inn
exceeds refp minus refn, and holds until the next strobe. The upper
comparator sees the OTA outputs on (inp, inn) and the taps on
(refp, refn) = (tap_hi, tap_lo), so it decides at +Vref/4. The lower one
has its signal inputs swapped and decides at -Vref/4.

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
the sequencer lines, which change just after that edge. The blank of the
top-plate lines (``a_ta``, ``b_ta``, ``clr``) starts at the rising edge
and that of the bottom-plate lines about 2 ns later, so the OTA input
is cut off before any bottom plate lets go. Inside the blank ``eq``
shorts the two OTA inputs for about 5 ns, so whatever differential charge
the opening switches left there is gone before the next pair's top plates
close. Otherwise that charge is added to the next pair's sample. The top-plate
lines (``a_tv``, ``b_tv``) open at the falling edge, and the bottom-plate
lines a few nanoseconds later. The strobe rises a few nanoseconds after
the falling edge and falls about 2 ns after the next rising edge, once the
top-plate lines are open, so the comparators' reset kick does not reach
the charge held on the OTA input.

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
