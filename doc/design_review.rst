Plan review findings
====================

This page keeps each finding of the plan review beside the fix as it is
built in the cells, the benches and the sequencer, and the test meant to
catch it. Figures, and which corners a bench has run at, are kept with the
sign-off results and the pending list (``make pending``) rather than here.
The runs of ``make review`` quoted in the table are the exception. They
are outside sign-off, and were made on the schematic with estimated wire
loads before the core was drawn, except where a row names the core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 28 11 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test
   * - R1
     - In power-down the comparator nodes were pulled to VSS while its reset
       or cross-coupled PMOS stayed on, which draws far more than 1 uA at
       fast_hot. The SR latch also sat in its forbidden state and could ring
       when PD was released.
     - blocks the specification
     - PD holds the ``comparator`` enable low, so the reset PMOS devices keep
       the latch and drain nodes at AVDD and the tail is off. These nodes have
       no pull-downs. A PD clear on the SR latch holds ``out`` low, so
       ``cmp_hi`` and ``cmp_lo`` are both low.
     - ``pd_current`` at every corner, whose post script lists each device
       drain current above 10 nA. ``wakeup`` prints the highest ``cmp_hi``
       and ``cmp_lo`` levels in power-down and from PD release to the first
       clock fall, just before the first strobe.
   * - R2
     - The leakage budget used the kit's off-current at 27 C. At ff, 70 C
       and 1.32 V an off NMOS leaks twelve to fifteen times more, so a few
       tens of um of off width already takes most of the 1 uA, and PMOS loads
       whose drains park at VSS stand off the whole supply.
     - blocks the specification
     - The ``bias`` and the ``ota`` feed their PMOS mirrors, cascodes and
       loads from ``avdd_on`` through a short-channel PMOS cut (``MCUT``,
       2 um and 36 um) that is off in power-down. Nodes behind the cut are
       pulled to a rail. The total off width has not yet been added up
       against the 40 um budget. The OTA's cut went from 12 to 36 um so
       that its drop no longer pulls the outputs above VCM (Design
       failures), and ``pd_current`` at fast_hot went from 0.1791 to
       0.1831 uA with it (``signoff sim``, core extracted).
     - ``pd_current`` at fast_hot.
   * - R3
     - The wake-up hold was released by ``run``, which stays low all through
       power-down, so the hold switches tied the OTA outputs to VCM while PD
       pulled them to VSS. The host's VCM then gave 0.1 to 1 mA in sleep,
       which the AVDD current alone does not show.
     - blocks the specification
     - The ``clockgen`` decodes idle as smp or not run, and not pd. Every
       switch line, ``ph1``, ``ph2`` and the strobe are low in power-down, so
       the hold exists only while PD is low and ``run`` is low.
     - ``pd_current`` prints the DVDD, VCM, VREFP, VREFN, VINP and VINN
       currents in power-down beside the AVDD current.
   * - R4
     - During the hold, switches outside any OTA loop forced the OTA outputs.
       A small imbalance drove the first-stage common mode to a rail and left
       the CMFB capacitors about 0.4 V wrong, so at slow_cold the first cycles
       after READY ran with a starved input pair, tens of LSB off.
     - likely miss of first_conversion
     - In idle ``clr`` and the pair B lines ``b_ta``, ``b_b1o`` and ``b_b2o``
       close the OTA around the cleared pair B. ``ph1`` and ``ph2`` run from
       the first edge after PD falls, so the SC CMFB is clocked from then on.
       No switch ties an OTA output to a fixed voltage.
     - ``wakeup`` at every corner prints the OTA input and output common
       modes at ``run`` and at each clock fall of the first conversion.
       ``make review`` runs it outside sign-off over three mismatch seeds
       at slow_cold and at fast_hot, and at typical with ``vcmref`` moved by
       +20 mV and -20 mV through a source in series with it in a copy of
       the OTA netlist. In all eight runs READY came at 3.34 us and the
       first code, at 13.34 us, equalled the third. The output common mode
       at ``run`` was 0.631 to 0.643 V at slow_cold and 0.688 to 0.702 V
       at fast_hot, and from the third clock fall on it held at 0.624 to
       0.636 V and 0.659 to 0.669 V. The input common mode was 0.629 to
       0.720 V at ``run`` and 0.563 to 0.590 V from the third clock fall
       on, close to typical, so no cycle ran with a starved input pair.
       Moving ``vcmref`` by +20 mV and -20 mV moved the output common mode
       from 0.640 V to 0.621 V and 0.660 V, one for one and opposite, as
       expected with the reference on the control side of the
       switched-capacitor CMFB. In the second seed at both corners a
       comparator flag rose 3 ns after PD fell. A shortened copy of that
       deck which also saves the strobe showed why: PD fell with CLK low,
       and the strobe, which only PD holds off, rose at once while the OTA
       outputs were still near 0.12 V. The next strobe, 0.43 us later and
       3 us before ``run``, cleared the flag, so no code changed.
   * - R5
     - With AVDD at 1.32 V and DVDD at 1.08 V, a PMOS cut device driven from
       a DVDD level sees 0.24 V of Vsg and leaks about 1.3 uA for 10 um. The
       named corners tie DVDD to AVDD, so sign-off never sees this case.
     - risk
     - PD is shifted once to the AVDD level in the ``level_shifter``, a
       cross-coupled PMOS pair driven by NMOS from PD and its DVDD
       complement, which draws only leakage in either state. Its output is
       the ``pd`` of the ``bias``, the bit block with its ``ota``, the
       ``ladder`` and both comparators, which buffer it again before it
       reaches a PMOS gate. Only the clock generator takes PD at the DVDD
       level. AVDD and DVDD may come from separate regulators.
     - ``make review`` runs ``pd_current`` at ff and 70 C with the
       supplies apart. With AVDD at 1.32 V and DVDD at 1.08 V the AVDD
       current in power-down was 1.58 uA, which misses the 1 uA row. A
       copy of that deck printing single device currents showed the cut
       devices off (under 6 nA) and the current flowing through the first
       PD inverter of each AVDD cell, whose PMOS has its source at
       AVDD and the DVDD level of PD at its gate: 451 nA in each of the
       ``bias`` and the ``ota`` (1 um), 270 nA in the ``ladder`` (0.6 um)
       and 131 nA in each ``comparator`` (0.3 um). With the two swapped
       the AVDD current was 0.130 uA and the DVDD current 1.02 uA, against
       0.75 uA with both at 1.08 V. With the level shifter in place the
       same two runs, on the core extracted, gave 0.179 uA of AVDD with
       AVDD high and 0.146 uA with DVDD high, both under 1 uA, and 0.756 uA
       and 1.024 uA of DVDD. With the OTA's power-down cut widened to 36 um
       they gave 0.182 uA and 0.150 uA of AVDD and 0.773 uA and 1.047 uA
       of DVDD (``make review`` on commit b126096). ``make review`` also
       runs the shifter's own bench at ss and 0 C with either supply at
       1.32 V. The whole converter then converted its eight inputs at ff and 70 C with the
       supplies apart (``adc_dc_avdd_high`` and ``adc_dc_dvdd_high``,
       ``make review`` with the drawn core extracted and merged). With AVDD
       at 1.32 V and DVDD at 1.08 V, and with the two swapped, both gave
       codes 31, 382, 386, 473, 638, 642, 837 and 993, a worst error of
       0.343 LSB against 2 LSB, and the model's codes. The OTA output
       sat at 607.9 and 614.5 mV at the residue instants, and the
       thresholds at +/-93.4 and +/-88.6 mV.
   * - R6
     - With the supplies ramping and PD low nothing resets the sequencer. In
       d_cosim every flop stays unknown, and in silicon READY can rise while
       the bias is still starting, so a code converted without bias is marked
       valid.
     - risk
     - PD is the only reset of the ``sequencer``, asynchronous on every flop,
       and the host must hold PD high while either supply ramps, as the README
       states.
     - ``wakeup`` ramps the supplies with PD high before releasing it.
       ``sequencer_reset`` holds PD from time zero in Icarus and samples all
       18 output bits after every clock edge for 16 periods. It found no
       unknown output (``signoff sim``, the sign-off's own rows).
   * - R7
     - Phase margin was budgeted at beta 0.45 into 2.1 pF, while the real
       gain-2 load is about 2.7 pF. In cycle 1 both capacitors are in
       feedback, beta is about 0.9 and the margin falls to about 45 degrees,
       and no bench measured that configuration.
     - likely miss of ota_phase_margin
     - The OTA is budgeted at 60 degrees in both configurations. Its second
       stage runs 44 uA a side with a fixed Miller capacitor of 34 by 34 um
       and a nulling resistor, so the compensation does not change with the
       cycle.
     - ``ota_ac`` at every corner prints the margin of the gain-2 loop and of
       the cycle-1 loop, and reports the worse as ``phase_margin_deg``.
   * - R8
     - Settling was budgeted as a single pole, with a slew figure that did
       not agree with the unity-gain frequency. Second-order settling at 56
       to 60 degrees takes about 200 ns at typical and 300 ns at slow_cold,
       which with the old slew figure overran the 405 ns window.
     - likely miss of residue_settling
     - Settling is budgeted as second order for the largest step, 0.2 V a
       side including the cycle-1 step, with the Miller capacitor of R7.
     - ``bitblock_settle`` at every corner compares the cycle-1 step and the
       largest gain-2 step with the same cycles stretched by 5 us, and reports
       the worse error as ``settle_error_pct``.
   * - R9
     - 80 dB of gain at typical leaves nothing to spare at fast_hot, where the
       bias current is 1.3 to 1.4 times higher and the output resistance
       falls with it. Fast and hot at 1.08 V, the second-stage load also
       leaves saturation near a 0.8 V output.
     - likely miss of ota_dc_gain
     - Gain is budgeted at fast_hot, 80 dB there and 86 dB at typical. The
       second-stage load (``MLP``, ``MLN``, 79.2 by 1 um at 44 uA) is sized
       for an overdrive near 0.14 V at fast_hot.
     - ``ota_ac`` at fast_hot prints ``dc_gain_db``. ``make review`` runs
       ``bitblock_dc`` at ff, 70 C and 1.08 V with the OTA input difference
       added to a copy of the deck. In the run recorded here, made when the
       deck still ran the core with its clock generator and measured a zero
       input, it was at the end of the gain-2 cycle
       44.5 uV at +0.4 V residue and -44.5 uV at -0.4 V, against under
       0.1 uV at zero, for both pairs. That is 79.1 dB of gain at either
       end of the residue, against 79.4 dB small-signal from ``ota_ac`` at
       the same crossing, so the second-stage load stays in saturation
       with one output near 0.87 V. The slope error there was 0.056 %.
   * - R10
     - No phase stores the OTA offset, so the converter digitises the input
       plus about 3.3 times the offset. With about 2 mV sigma, end inputs
       10 mV inside full scale clip on about one die in ten, while the nominal
       run still passes.
     - likely miss on silicon
     - The OTA input pair is 40 by 1 um a side, for an offset budget of
       1.5 mV sigma and 15 mV input-referred at 3 sigma. ``adc_dc`` puts its
       end inputs at +/-0.375 V. The README states the spread of the
       residue at zero input from the typical mismatch run.
     - ``bitblock_dc`` prints the residue at zero input, taken halfway
       along the line through its two opposite inputs, as
       ``residue_zero_mv``, about 2.2 times the OTA offset. ``make review``
       runs ``adc_dc`` over three mismatch seeds at typical and at slow_cold
       beside the nominal runs. Each seed moved all eight codes by nearly
       the same step, -7, -12 and +1 to +2 codes at typical and -7, -12 and
       +1 at slow_cold, or up to 9.4 mV at the input. The end codes were 19
       to 33 and 980 to 994, against 31 or 32 and 992 in the nominal runs,
       so no end input clipped. The worst error after endpoint removal was
       0.96 LSB, at slow_cold in the first seed. Three seeds are too few to
       test the one-die-in-ten estimate.
   * - R11
     - The wake-up margin was taken as 0.87 us. With PD falling just after a
       clock edge, READY comes at 4.17 us and the first code at 14.17 us,
       only 33 ns inside the limit.
     - risk
     - A five-flop wake chain in the ``sequencer`` raises READY and ``run``
       on the fifth edge after PD falls, and DONE rises on the twelfth edge
       after that with no extra register stage.
     - ``wakeup`` prints ``ready_us`` and ``first_code_us`` with PD falling
       10 ns before an edge. ``make review`` runs it at typical with PD
       falling 10 ns after a rising edge. READY came at 4.157 us and the
       first code at 14.157 us, 43 ns inside both limits, and the first code
       equalled the third. ``sequencer_bench`` checks READY on exactly the
       fifth edge with PD falling 1 ns before an edge, 1 ns after one and
       between edges, and found no failure. A PD release inside the first
       wake flop's recovery time could still count its edge late, which no
       RTL simulation shows, and then READY would come near 4.17 us.

Review of the fast mode
-----------------------

The review of the 400 kS/s mode found five faults, F1 to F5: pair B has no
hop gates, each OTA sits in open loop in its off half clock, both OTAs need
fast-window sizing with the slew included, the decision needs a done signal
before the other block's sub-DAC and the own pair's release, and the second
block lengthens every deck. None is built yet, since the mode itself is not,
and each stands in ``signoff/pending`` under ``fast_mode_f1_hop_gates`` to
``fast_mode_f5_sign_off_time`` until its cell and test exist.
