DEMICA datasheet
================

DEMICA is a 10-bit, 100 kS/s cyclic ADC hard macro in IHP SG13G2 for a wearable
chip that sleeps between bursts of samples. One 1.5-bit bit block, two pairs of
equal MIM capacitors around one fully differential OTA, is used ten times per
conversion, and a SystemVerilog sequencer folds the ten redundant digits into
the code. READY rises on the fifth CLK edge after PD falls, and the conversion
that starts there is already valid.

Every figure on this page names the run that made it and its netlist. "Last
check" is the whole ``make check`` of the README's results (commit db39b51), in
which every cell of the analog core was simulated as its extracted netlist, with
estimated loads only on the wires between cells. "Model" figures come from the
real-number model in ``rtl/adc_model.sv``.

Block diagram
-------------

::

             VREFP VREFN                                       CLK   PD
               |     |                                          |     |
            +--v-----v--+  tap_hi, tap_lo  +-------------+      |     |
            |  ladder   |----------------->| comparators |      |     |
            +-----------+                  |  hi and lo  |      |     |
  VINP ---->+-----------------------+ outp |             | cmp  v     v
  VINN ---->|        bitblock       |----->|             |--->+-----------+--> CODE[9:0]
  VCM  ---->|  pairs A and B, OTA   | outn +------^------+    | sequencer |--> DONE
            +----------^------------+             | strobe    |           |--> READY
            +------+   | switch lines +-----------+---+       +-----+-----+
            | bias |   +--------------|   clockgen    |<------------+
            +------+                  +---------------+  run smp xfer sel_a dac_up dac_dn

Pins
----

========== ========= =========================================================
Pin        Direction Use
========== ========= =========================================================
AVDD       supply    analog supply, 1.08 to 1.32 V
DVDD       supply    sequencer and switch drivers, 1.08 to 1.32 V
VSS        supply    ground
VINP, VINN input     0.8 V peak-to-peak differential full scale around 0.6 V
VREFP      input     0.8 V, sources the ladder's DC current while PD is low
VREFN      input     0.4 V, sinks the same current
VCM        input     0.6 V
CLK        input     1.2 MHz bit clock
PD         input     high in power-down, and the sequencer's only reset
CODE[9:0]  output    offset binary, valid while DONE is high
DONE       output    high for one clock when a code is out
READY      output    rises on the fifth rising CLK edge after PD falls
========== ========= =========================================================

The ladder's current is about 10 uA by its design, 0.4 V across eight rppd
units of about 5 kOhm each.

Operation
---------

A conversion takes twelve CLK cycles, so one code comes every 10 us. In cycles
11 and 0 pair A tracks the input, and the sample is taken at the falling edge
that ends cycle 0. Cycle 1 puts the sample on the OTA output with both
capacitors of pair A flipped around it. Each of cycles 2 to 10 doubles the
residue of the cycle before on the other pair and subtracts the sub-DAC's
D times Vref, where D in -1, 0, +1 is the decision of the two comparators at
+Vref/4 and -Vref/4. The comparators strobe just after each falling edge, and
the sequencer registers their decision at the next rising edge. DONE rises on
the twelfth edge after the start with the new code and stays high for one
clock.

::

   CLK    _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
   cycle    11 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |10 |11 | 0
   smp    ~~~~~~~~~|___________________________________________|~~~~
   xfer   _________|~~~|_________________________________________
   DONE   ______________________________________________|~~~|_____
   CODE   ===== previous ===================================X= new =

In power-down every bias branch is cut, the OTA outputs and the capacitor
plates are pulled to VSS, the comparators park in reset with their latches
cleared, and the ladder is open. When PD falls the bias starts without a
clock, the OTA settles around the cleared pair B, and READY rises on the fifth
rising edge. The first conversion starts at that edge, so the first code comes
twelve edges later.

::

   PD     ~~~~~~|_______________________________________________________
   CLK    _|~|_|~|_|~|_|~|_|~|_|~|_|~|_     ...     _|~|_|~|_
   edge         1   2   3   4   5                    16  17
   READY  ______________________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   DONE   ________________________________  ...  ________|~~~|_______

PD is the only reset, so the host holds it high while either supply ramps.
AVDD and DVDD may come from separate regulators. PD reaches the analog cells
through one level shifter on AVDD, which draws only leakage in either state.
At ff and 70 C the AVDD current in power-down was 0.182 uA with AVDD at 1.32 V
and DVDD at 1.08 V, and 0.150 uA the other way round, with 0.773 uA and
1.047 uA of DVDD (``pd_current`` in the R5 runs of ``make review`` on commit
b126096, core extracted, the other cells schematics). The drawn shifter delays
PD's fall by 2.1, 3.0 and 1.6 ns at typical, slow_cold and fast_hot (``level_shifter``
in the last check, extracted). With the supplies apart at ff and 70 C the converter gave
the same eight codes as at typical (R5 runs of ``make review`` on commit b126096, core
extracted, the other cells schematics).
With AVDD up and DVDD down, the clock generator drives no line, so the PMOS of
every bit-block switch conducts and VREFP, VREFN, VCM, VINP and VINN draw
current into the plate pull-downs until DVDD is up. Bring DVDD up no later than
AVDD, or leave the references and inputs undriven until it is.

Transfer function
-----------------

The code is offset binary. With the ten digits D1 to D10 taken MSB first,
S = D1 2^9 + D2 2^8 + ... + D10 and CODE = (S + 1024) / 2 rounded down, which
always lies in 0 to 1023. One LSB is 0.8 V / 1024 = 0.78125 mV. With an ideal
core S is the integer nearest to 2560 Vin for a differential input Vin in
volts, so CODE = floor(512.25 + 1280 Vin) and code k starts at
Vin = (k - 512.25)/1280 V. Thus -0.375 V gives 32 and +0.375 V gives 992.

No phase stores the OTA offset, so the converter digitises the input plus
about 3.3 times the OTA offset. The residue at zero input spread over 2.54 mV
(sample standard deviation) in the ten typical mismatch samples of
``bitblock_dc`` in the last check.

Electrical characteristics
--------------------------

Typical is tt, 1.2 V, 27 C. The other two corners are slow_cold (ss, 1.08 V,
0 C, passives wcs) and fast_hot (ff, 1.32 V, 70 C, passives bcs). Minimum and
maximum are over the three corners.

===================================== ========= ========= ========= ============ ===================================
Figure                                Min       Typical   Max       Limit        Run and netlist
===================================== ========= ========= ========= ============ ===================================
OTA DC gain                           83.4 dB   84.8 dB   84.8 dB   73 dB min    last check, ota_ac, extracted
OTA phase margin, worse loop          78.7 deg  79.9 deg  79.9 deg  60 deg min   last check, ota_ac, extracted
OTA unity-gain frequency, open loop             13.1 MHz                         check of b9b29aa, ota_ac, OTA extracted
CMFB phase margin                     79.8 deg  79.9 deg  80.1 deg  45 deg min   last check, ota_ac, extracted
Bias start-up to 1%                   0.47 us   0.52 us   0.65 us   1 us max     last check, bias_startup, extracted
Residue slope error, nominal          0.021 %   0.039 %   0.057 %   0.15 % max   last check, bitblock_dc, extracted
Residue slope error, worst seed       0.048 %   0.082 %   0.099 %   0.15 % max   last check, bitblock_dc, extracted
Residue settling error in 400 ns      0.0001 %  0.0001 %  0.012 %   0.05 % max   last check, bitblock_settle, extracted
Eight DC inputs, worst error          0.34 LSB  0.34 LSB  0.71 LSB  2 LSB max    last check, adc_dc, extracted
Comparator thresholds, +/-            96.45 mV  99.95 mV  101.85 mV Vref/4 ideal last check, adc_dc, extracted
READY after PD falls                  3.34 us   3.34 us   3.34 us   4.2 us max   last check, wakeup, extracted
First code after PD falls             13.34 us  13.34 us  13.34 us  14.2 us max  last check, wakeup, extracted
First conversion against settled      0 LSB     0 LSB     0 LSB     2 LSB max    last check, wakeup, extracted
Active power                          119.7 uW  182.6 uW  284.9 uW  240 uW typ   last check (typical), wakeup, extracted
AVDD current in power-down            0.0007 uA 0.010 uA  0.183 uA  1 uA max     last check, pd_current, extracted
DVDD current in power-down            0.97 uA   1.14 uA   1.68 uA                last check, pd_current, extracted
===================================== ========= ========= ========= ============ ===================================

Every figure on this page is with ideal sources on VREFP, VREFN and VCM. A
source impedance R on VREFP and VREFN shortens the sub-DAC step by 2 R times
the ladder's current, and the full scale in proportion, and sources of at most
100 Ohm each keep every specified row.

The power-down figures include the level shifter. The DVDD figure at fast_hot
was 1.04 uA with every cell as its schematic (``signoff sim`` on commit 1c80b7f),
and the cause of the rise on the drawn cells is not traced yet. The AVDD figure at
fast_hot is higher than the 0.152 uA from before it, because the gate leakage
of the PD pull-downs now comes from AVDD.

The agreement and the SNDR come from the ``adc_dc`` bench of the last check,
the other model figures from ``make model_record`` with the typical parameters
that the bench printed and the noise of ``benches/bitblock_noise.sp`` at
typical that it took, all estimates from .noise. Cycle 1 carries 173 uV rms and
each gain-2 cycle 197 uV rms at its output, the OTA's noise with the kT/C of
the pair that samples it, and the input sample 73 uV rms.

===================================== ========= ============================================
Model figure                          Typical   Run
===================================== ========= ============================================
Agreement with the transistor codes   0.64 LSB  last check, adc_dc, noiseless model, 0 at the others
SNDR, tone near fs/10, -1 dBFS        57.5 dB   last check, 58.2 and 57.2 dB at the others
SFDR                                  74.0 dB   make model_record, seed 1
ENOB                                  9.28 bit  make model_record, seed 1
Worst DNL                             0.33 LSB  make model_record, sine histogram
Worst INL                             0.39 LSB  make model_record, sine histogram
===================================== ========= ============================================

The SNDR misses the specification's stretch figure of 58 dB at typical and
fast_hot. With ideal parameters and no noise the model gives 60.96 dB, so the
noise of cycle 1 and the gain-2 cycles sets most of the gap. The model takes the
converter's line timing, the sub-DAC steps and the thresholds at the OTA's
output common mode from block simulations at each corner (Design failures,
Model agreement on its limit).

The active power limit holds at typical alone. Its slow_cold and fast_hot
figures are from the ``wakeup`` runs of the last check, extracted.
The first conversion's code equals that of a settled conversion of the same
input at every corner.

Main curves
-----------

Each picture is written by the make target that it names.

.. image:: ota_loop.png

OTA loop gain and phase at typical in both feedback configurations of the bit
block, as ``ota_ac`` computes them from its Tian injections (``make datasheet``,
``signoff sim`` at typical, OTA extracted). In the check of commit b9b29aa the crossovers are at 6.5 MHz
in the gain-2 cycle and 13.1 MHz in cycle 1, and the worse loop has 79.9 degrees of phase
margin.

.. image:: residue_transfer.png

Residue transfer of one gain-2 cycle of the model with pair B's typical
parameters and thresholds as the ``adc_dc`` bench printed them, against the ideal
2 Vin - D Vref, which decides at +/-Vref/4 (``make datasheet``).

.. image:: wakeup.png

PD release, READY and the first DONE pulses with the OTA outputs, from
``wakeup`` (``make datasheet``, ``signoff sim`` at typical, core extracted).
This picture is from before the sequencer line latches and the taller
Miller capacitors, and was not drawn again.

.. image:: model_dnl_inl.png

DNL and INL over every code from the model with typical parameters and noise,
from a sine histogram of 262,144 conversions (``make model_record``).

.. image:: model_spectrum.png

Output spectrum of the model at typical for a tone near fs/10, 4096
conversions with coherent sampling (``make model_record``).

Layout
------

Every cell is drawn in Magic from the kit's generator cells (``doc/layout.rst``,
``make plots``). The areas are as signoff measured them in the last check. The
cells are not yet placed side by side, so the sum leaves out the wiring between
them and the sequencer.

=============================== ============ =========
Cell                            Area         Instances
=============================== ============ =========
bitblock, with the OTA inside   92,499 um2   1
OTA                             19,213 um2   in bitblock
comparator                      3,301 um2    2
ladder                          4,462 um2    1
bias                            1,631 um2    1
clockgen                        10,990 um2   1
level_shifter                   257 um2      1
Sum of the instances            116,442 um2
=============================== ============ =========

.. image:: bitblock_layout.png
   :width: 60%

The bit block with its OTA at the bottom.

.. image:: ota_layout.png
   :width: 45%

.. image:: comparator_layout.png
   :width: 45%

.. image:: ladder_layout.png
   :width: 50%

.. image:: bias_layout.png
   :width: 40%

.. image:: level_shifter_layout.png
   :width: 25%

.. image:: clockgen_layout.png
   :width: 100%

The OTA, a comparator, the ladder, the bias, the level shifter and the clock
generator, whose line drivers face the bit block at its right end.
