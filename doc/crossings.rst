Corner crossings
================

The three named corners of the specification tie slow MOS to 1.08 V and
0 C, and fast MOS to 1.32 V and 70 C, each with the passives that go with
them. A block may instead fail where a slow or fast process meets the other
end of the supply or temperature range, or where the passives lean the
other way from the MOS. This page records the shortest bench of each block
at five such crossings. All figures come from the schematic, that is the
xschem netlists with their estimated wire loads and no layout, and were
made by ``make crossings`` before the core was drawn. The target now
simulates the extracted OTA and bit block, and has not been run again on
them, nor since the level shifter, the sequencer line latches and the
taller Miller capacitors went in. It also holds ``adc_dc`` at ss, 1.08 V,
70 C and at ff, 1.08 V, 70 C, where no named corner looks, and those two
have not run either (``signoff/pending``).

Crossings
---------

DVDD equals AVDD at every crossing. Where ``signoff sim`` can reach a
crossing from a named corner with ``--at`` (supply, ``dvdd`` and
temperature), it ran the bench. The two crossings with mixed passives
cannot be set that way, so each takes the deck that signoff wrote for the
nearest named corner and runs it in plain ngspice, with the resistor and
capacitor model sections, the temperature and both supplies changed.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 12 12 36

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - res, cap
     - Run
   * - ss, 1.08 V, 70 C
     - ss
     - 1.08 V
     - 70 C
     - wcs
     - ``signoff sim`` at slow_cold with ``--at temp=70``
   * - ff, 1.08 V, 70 C
     - ff
     - 1.08 V
     - 70 C
     - bcs
     - ``signoff sim`` at fast_hot with ``--at vdd=1.08 --at dvdd=1.08``
   * - ff, 1.32 V, 0 C
     - ff
     - 1.32 V
     - 0 C
     - bcs
     - ``signoff sim`` at fast_hot with ``--at temp=0``
   * - ss, bcs passives
     - ss
     - 1.2 V
     - 27 C
     - bcs
     - plain ngspice, from the slow_cold deck of the first crossing
   * - ff, wcs passives
     - ff
     - 1.2 V
     - 27 C
     - wcs
     - plain ngspice, from the fast_hot deck of the second crossing

The benches are ``ota_ac`` for the OTA, ``bias_startup`` for the bias,
``bitblock_dc`` (nominal, no mismatch) and ``bitblock_settle`` for the bit
block, ``pd_current`` for power-down and ``wakeup`` for the whole
converter. Each ran once at each crossing, four runs at a time on one
thread each. ``make crossings`` writes every printed figure to
``build/crossings/figures.csv`` and the judged ones to
``build/crossings/results.csv``, where a run that failed or timed out
shows as failed.

Results
-------

Active power has a limit at typical alone, so it is listed here and not
judged.

=============== ===================== ================ ============= ========= =============== ============
Bench           Figure                Crossing         Run           Value     Limit           Met
=============== ===================== ================ ============= ========= =============== ============
ota_ac          dc_gain_db            ss, 1.08 V, 70 C signoff sim   79.96     at least 73 dB  yes
ota_ac          dc_gain_db            ff, 1.08 V, 70 C signoff sim   79.38     at least 73 dB  yes
ota_ac          dc_gain_db            ff, 1.32 V, 0 C  signoff sim   86.38     at least 73 dB  yes
ota_ac          dc_gain_db            ss, bcs passives plain ngspice 83.81     at least 73 dB  yes
ota_ac          dc_gain_db            ff, wcs passives plain ngspice 84.15     at least 73 dB  yes
ota_ac          phase_margin_deg      ss, 1.08 V, 70 C signoff sim   67.91     at least 60 deg yes
ota_ac          phase_margin_deg      ff, 1.08 V, 70 C signoff sim   66.79     at least 60 deg yes
ota_ac          phase_margin_deg      ff, 1.32 V, 0 C  signoff sim   70.6      at least 60 deg yes
ota_ac          phase_margin_deg      ss, bcs passives plain ngspice 65.7      at least 60 deg yes
ota_ac          phase_margin_deg      ff, wcs passives plain ngspice 73.78     at least 60 deg yes
ota_ac          cmfb_phase_margin_deg ss, 1.08 V, 70 C signoff sim   75.43     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, 1.08 V, 70 C signoff sim   73.85     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, 1.32 V, 0 C  signoff sim   72.45     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ss, bcs passives plain ngspice 73.13     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, wcs passives plain ngspice 75.23     at least 45 deg yes
bias_startup    startup_us            ss, 1.08 V, 70 C signoff sim   0.5279    at most 1.0 us  yes
bias_startup    startup_us            ff, 1.08 V, 70 C signoff sim   0.4424    at most 1.0 us  yes
bias_startup    startup_us            ff, 1.32 V, 0 C  signoff sim   0.3279    at most 1.0 us  yes
bias_startup    startup_us            ss, bcs passives plain ngspice 0.4289    at most 1.0 us  yes
bias_startup    startup_us            ff, wcs passives plain ngspice 0.389     at most 1.0 us  yes
bitblock_dc     slope_error_pct       ss, 1.08 V, 70 C signoff sim   0.001175  at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, 1.08 V, 70 C signoff sim   0.05614   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, 1.32 V, 0 C  signoff sim   0.02584   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ss, bcs passives plain ngspice 0.06645   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, wcs passives plain ngspice 0.0399    at most 0.15 %  yes
bitblock_settle settle_error_pct      ss, 1.08 V, 70 C signoff sim   0.0001341 at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, 1.08 V, 70 C signoff sim   0.00115   at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, 1.32 V, 0 C  signoff sim   0.0001005 at most 0.05 %  yes
bitblock_settle settle_error_pct      ss, bcs passives plain ngspice 0.0003017 at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, wcs passives plain ngspice 0.0001006 at most 0.05 %  yes
pd_current      avdd_pd_ua            ss, 1.08 V, 70 C signoff sim   0.01144   at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, 1.08 V, 70 C signoff sim   0.1362    at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, 1.32 V, 0 C  signoff sim   0.01177   at most 1.0 uA  yes
pd_current      avdd_pd_ua            ss, bcs passives plain ngspice 0.001697  at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, wcs passives plain ngspice 0.02946   at most 1.0 uA  yes
wakeup          ready_us              ss, 1.08 V, 70 C signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ff, 1.08 V, 70 C signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ff, 1.32 V, 0 C  signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ss, bcs passives plain ngspice 3.344     at most 4.2 us  yes
wakeup          ready_us              ff, wcs passives plain ngspice 3.344     at most 4.2 us  yes
wakeup          first_code_error_lsb  ss, 1.08 V, 70 C signoff sim   0         at most 2 LSB   yes
wakeup          first_code_error_lsb  ff, 1.08 V, 70 C signoff sim   0         at most 2 LSB   yes
wakeup          first_code_error_lsb  ff, 1.32 V, 0 C  signoff sim   0         at most 2 LSB   yes
wakeup          first_code_error_lsb  ss, bcs passives plain ngspice 0         at most 2 LSB   yes
wakeup          first_code_error_lsb  ff, wcs passives plain ngspice 0         at most 2 LSB   yes
wakeup          first_code_us         ss, 1.08 V, 70 C signoff sim   13.34     at most 14.2 us yes
wakeup          first_code_us         ff, 1.08 V, 70 C signoff sim   13.34     at most 14.2 us yes
wakeup          first_code_us         ff, 1.32 V, 0 C  signoff sim   13.34     at most 14.2 us yes
wakeup          first_code_us         ss, bcs passives plain ngspice 13.34     at most 14.2 us yes
wakeup          first_code_us         ff, wcs passives plain ngspice 13.34     at most 14.2 us yes
wakeup          active_power_uw       ss, 1.08 V, 70 C signoff sim   129.3     at most 240 uW  typical only
wakeup          active_power_uw       ff, 1.08 V, 70 C signoff sim   182.4     at most 240 uW  typical only
wakeup          active_power_uw       ff, 1.32 V, 0 C  signoff sim   197.1     at most 240 uW  typical only
wakeup          active_power_uw       ss, bcs passives plain ngspice 166.8     at most 240 uW  typical only
wakeup          active_power_uw       ff, wcs passives plain ngspice 148.8     at most 240 uW  typical only
=============== ===================== ================ ============= ========= =============== ============

Every judged figure was met at every crossing, and no block stopped
working. Fast MOS at the low supply and the high temperature gave the
lowest OTA gain (79.4 dB against 73 dB), the slowest residue settling
(0.0011 %) and the highest power-down current (0.136 uA). Slow MOS with
best-case passives gave the lowest OTA phase margin (65.7 degrees) and
the largest residue slope error (0.066 %).

From the third clock fall of the first conversion on, the OTA output
common mode sat between 0.632 and 0.670 V over the five ``wakeup`` runs,
32 to 70 mV above VCM, and the first codes were unaffected.

Supplies apart, mismatch, a moved CMFB reference and the other review runs
are recorded beside their findings in Plan review findings.
