Corner crossings
================

The three named corners of the specification tie slow MOS to 1.08 V and
0 C, and fast MOS to 1.32 V and 70 C, each with the passives that go with
them. A block may instead fail where a slow or fast process meets the other
end of the supply or temperature range, or where the passives lean the
other way from the MOS. This page records the shortest bench of each block at five such
crossings, and the whole converter at the two where the MOS meet the low
supply and the hot end. All figures come from ``make crossings`` on the
extracted OTA and bit block, with the fingers merged as in sign-off, and
the other cells as schematics with their estimated wire loads.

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
converter. Each ran once at each crossing, three runs at a time on one
thread each. ``adc_dc`` converts its eight inputs at the first two
crossings, on three threads each. ``make crossings`` writes every printed figure to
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
adc_dc          model_error_lsb       ss, 1.08 V, 70 C signoff sim   0         at most 1 LSB   yes
adc_dc          model_error_lsb       ff, 1.08 V, 70 C signoff sim   0.635     at most 1 LSB   yes
adc_dc          sndr_db               ss, 1.08 V, 70 C signoff sim   57.86     at least 58 dB  no, stretch
adc_dc          sndr_db               ff, 1.08 V, 70 C signoff sim   57.11     at least 58 dB  no, stretch
adc_dc          worst_error_lsb       ss, 1.08 V, 70 C signoff sim   0.343     at most 2 LSB   yes
adc_dc          worst_error_lsb       ff, 1.08 V, 70 C signoff sim   0.826     at most 2 LSB   yes
ota_ac          cmfb_phase_margin_deg ss, 1.08 V, 70 C signoff sim   80.71     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, 1.08 V, 70 C signoff sim   79.73     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, 1.32 V, 0 C  signoff sim   78.98     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ss, bcs passives plain ngspice 79.05     at least 45 deg yes
ota_ac          cmfb_phase_margin_deg ff, wcs passives plain ngspice 80.91     at least 45 deg yes
ota_ac          dc_gain_db            ss, 1.08 V, 70 C signoff sim   80.61     at least 73 dB  yes
ota_ac          dc_gain_db            ff, 1.08 V, 70 C signoff sim   79.87     at least 73 dB  yes
ota_ac          dc_gain_db            ff, 1.32 V, 0 C  signoff sim   87.01     at least 73 dB  yes
ota_ac          dc_gain_db            ss, bcs passives plain ngspice 84.27     at least 73 dB  yes
ota_ac          dc_gain_db            ff, wcs passives plain ngspice 85.09     at least 73 dB  yes
ota_ac          phase_margin_deg      ss, 1.08 V, 70 C signoff sim   79.41     at least 60 deg yes
ota_ac          phase_margin_deg      ff, 1.08 V, 70 C signoff sim   77.08     at least 60 deg yes
ota_ac          phase_margin_deg      ff, 1.32 V, 0 C  signoff sim   79.44     at least 60 deg yes
ota_ac          phase_margin_deg      ss, bcs passives plain ngspice 76.4      at least 60 deg yes
ota_ac          phase_margin_deg      ff, wcs passives plain ngspice 83.12     at least 60 deg yes
bias_startup    startup_us            ss, 1.08 V, 70 C signoff sim   0.6322    at most 1.0 us  yes
bias_startup    startup_us            ff, 1.08 V, 70 C signoff sim   0.5125    at most 1.0 us  yes
bias_startup    startup_us            ff, 1.32 V, 0 C  signoff sim   0.3837    at most 1.0 us  yes
bias_startup    startup_us            ss, bcs passives plain ngspice 0.5135    at most 1.0 us  yes
bias_startup    startup_us            ff, wcs passives plain ngspice 0.4528    at most 1.0 us  yes
bitblock_dc     slope_error_pct       ss, 1.08 V, 70 C signoff sim   0.04507   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, 1.08 V, 70 C signoff sim   0.09306   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, 1.32 V, 0 C  signoff sim   0.04186   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ss, bcs passives plain ngspice 0.02474   at most 0.15 %  yes
bitblock_dc     slope_error_pct       ff, wcs passives plain ngspice 0.0459    at most 0.15 %  yes
bitblock_settle settle_error_pct      ss, 1.08 V, 70 C signoff sim   0.0005369 at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, 1.08 V, 70 C signoff sim   0.01343   at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, 1.32 V, 0 C  signoff sim   0.000175  at most 0.05 %  yes
bitblock_settle settle_error_pct      ss, bcs passives plain ngspice 0.0002015 at most 0.05 %  yes
bitblock_settle settle_error_pct      ff, wcs passives plain ngspice 0.001443  at most 0.05 %  yes
pd_current      avdd_pd_ua            ss, 1.08 V, 70 C signoff sim   0.01212   at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, 1.08 V, 70 C signoff sim   0.1497    at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, 1.32 V, 0 C  signoff sim   0.02673   at most 1.0 uA  yes
pd_current      avdd_pd_ua            ss, bcs passives plain ngspice 0.002455  at most 1.0 uA  yes
pd_current      avdd_pd_ua            ff, wcs passives plain ngspice 0.04092   at most 1.0 uA  yes
wakeup          active_power_uw       ss, 1.08 V, 70 C signoff sim   150.9     at most 240 uW  typical only
wakeup          active_power_uw       ff, 1.08 V, 70 C signoff sim   208.5     at most 240 uW  typical only
wakeup          active_power_uw       ff, 1.32 V, 0 C  signoff sim   219.6     at most 240 uW  typical only
wakeup          active_power_uw       ss, bcs passives plain ngspice 194.4     at most 240 uW  typical only
wakeup          active_power_uw       ff, wcs passives plain ngspice 165.1     at most 240 uW  typical only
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
wakeup          ready_us              ss, 1.08 V, 70 C signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ff, 1.08 V, 70 C signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ff, 1.32 V, 0 C  signoff sim   3.344     at most 4.2 us  yes
wakeup          ready_us              ss, bcs passives plain ngspice 3.344     at most 4.2 us  yes
wakeup          ready_us              ff, wcs passives plain ngspice 3.344     at most 4.2 us  yes
=============== ===================== ================ ============= ========= =============== ============

Every judged figure was met at every crossing, and no block stopped
working. ``sndr`` is a stretch row and gates nothing. Fast MOS at the low
supply and the high temperature gave the lowest OTA gain (79.9 dB against
73 dB), the largest residue slope error (0.093 %), the slowest residue
settling (0.013 %), the highest power-down current (0.150 uA) and the
converter's largest error (0.826 LSB, with the model within 0.635 LSB).
There the transistors gave codes 30 and 385 at -0.375 and -0.0985 V, one
code under the model, and the other six as the model. At ss, 1.08 V and
70 C the converter gave the same codes as at typical. Slow MOS with
best-case passives gave the lowest OTA phase margin (76.4 degrees).

At the residue instants the bit block deck of ``adc_dc`` put the OTA's
output common mode at 596.9 mV at ss, 1.08 V, 70 C and at 612.7 mV at ff,
1.08 V, 70 C, and the thresholds at +/-102.6 and +/-89.8 mV. From the
third clock fall of the first conversion on, the OTA output common mode
sat between 0.587 and 0.614 V over the five ``wakeup`` runs.

All figures are from ``make crossings`` on the sources of commit 9c69128,
run in three parts on one machine. The two ``adc_dc`` runs were made again
after ngspice's KLU solver was taken out of the converter decks, and gave
the same figures as with it. The five settling runs were made again once
the settling deck had the converter's sample lengths. ``tclsh
scripts/crossings.tcl --reuse crossings`` then gathered all of them into
``build/crossings/results.csv``.

Supplies apart, mismatch, a moved CMFB reference and the other review runs
are recorded beside their findings in Plan review findings.
