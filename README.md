# DEMICA

DEMICA is a 10-bit, 100 kS/s cyclic ADC hard macro in IHP SG13G2 for a wearable chip that
sleeps between bursts of samples. One 1.5-bit bit block, two capacitor pairs around one
fully differential OTA, is used ten times per conversion, and a SystemVerilog sequencer forms
the code with redundant-digit correction. READY rises on the fifth clock edge after PD falls,
and the conversion started there is already valid.

```
            VREFP VREFN                                       CLK   PD
              |     |                                          |     |
           +--v-----v--+  tap_hi, tap_lo  +-------------+      |     |
           |  ladder   |----------------->| comparators |      |     |
           +-----------+                  |  hi and lo  |      |     |
 VINP ---->+-----------------------+ outp |             | cmp  v     v
 VINN ---->|        bitblock       |----->|             |--->+-----------+--> CODE[9:0]
 VCM  ---->|  pairs A and B, OTA   | outn +------^------+    | sequencer |--> DONE
           +----------^------------+             | strobe    | (d_cosim) |--> READY
           +------+   | switch lines +-----------+---+       +-----+-----+
           | bias |   +--------------|   clockgen    |<------------+
           +------+                  +---------------+  run smp xfer sel_a dac_up dac_dn
```

The datasheet is `doc/datasheet.rst`. The bit block and its OTA are drawn in Magic
(`doc/layout.rst`), and every bench simulates their extracted netlist. The cell ports and the switch plan are in `doc/core.rst`, the plan
review's findings and their tests in `doc/design_review.rst`, the runs at the crossings of the
specification's ranges in `doc/crossings.rst`, and the design faults met so far in
`doc/failures.rst`.

## Results

Every figure below comes from the last `make check`, run by `.ci/run` on a clean clone of
commit 9cc1b3a with an empty HOME, in 96 minutes on 8 cores. The OTA and the bit block are simulated as their
extracted netlists (capacitance only, from `signoff/bitblock.toml`'s Magic extraction), and the
bias, ladder, comparators, level shifter and clock generator as their xschem schematics with
estimated wire loads. The model rows come from the real-number model in `rtl/adc_model.sv`,
whose parameters the `adc_dc` bench takes from its own block simulations at each corner. In
the same run both drawn cells passed DRC and LVS, all four planted faults were caught, and both configurations
ended in SIGNOFF PASS. What is not met is in `signoff/pending` with its reason.

| Row | Specification | typical | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| ota_dc_gain | at least 73 dB | 84.1 dB | 83.8 dB | 83.1 dB | ota_ac | OTA extracted |
| ota_phase_margin | at least 60 deg | 74.0 deg | 73.3 deg | 73.5 deg | ota_ac | OTA extracted |
| cmfb_phase_margin | at least 45 deg | 79.9 deg | 79.9 deg | 80.1 deg | ota_ac | OTA extracted |
| bias_startup | at most 1 us | 0.46 us | 0.56 us | 0.41 us | bias_startup | schematic |
| residue_slope | 2 +/- 0.15 % | 0.076 % | 0.053 % | 0.066 % | bitblock_dc | core extracted |
| residue_slope_mismatch | 2 +/- 0.15 %, worst of 10 seeds | 0.110 % | 0.092 % | 0.100 % | bitblock_dc | core extracted |
| residue_settling | at most 0.05 % | 0.0004 % | 0.0004 % | 0.015 % | bitblock_settle | core extracted |
| convert_typical | at most 2 LSB | 0.34 LSB | | | adc_dc | core extracted |
| dc_inputs | at most 2 LSB | 0.34 LSB | 0.68 LSB | 0.34 LSB | adc_dc | core extracted |
| ready_time | at most 4.2 us | 3.34 us | 3.34 us | 3.34 us | wakeup | core extracted |
| first_conversion | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | wakeup | core extracted |
| first_code_time | at most 14.2 us | 13.34 us | 13.34 us | 13.34 us | wakeup | core extracted |
| active_power | at most 240 uW | 157.2 uW | | | wakeup | core extracted |
| pd_current | at most 1 uA | 0.010 uA | 0.0007 uA | 0.179 uA | pd_current | core extracted |
| model_agreement | at most 1 LSB | 0.919 LSB | 1.000 LSB | 0.729 LSB | adc_dc | model against core extracted |
| model_residue_upper | 195.9 to 196.1 mV | 195.98 mV | | | model_residue | model |
| model_residue_lower | -196.1 to -195.9 mV | -195.98 mV | | | model_residue | model |
| sndr (stretch) | at least 58 dB | 57.55 dB | 58.22 dB | 57.16 dB | adc_dc | model, noise from .noise of the core extracted |
| sequencer_bench | 0 failures | 0 | | | sequencer_bench | RTL |
| sequencer_reset | 0 unknown outputs | 0 | | | sequencer_reset | RTL |
| flow_violations | 0 | 0 | | | sequencer_flow | routed sequencer |
| flow_setup_slack | at least 0 ns | 2.07 ns | | | sequencer_flow | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.08 ns | | | sequencer_flow | routed sequencer |

`model_agreement` is at most 1 LSB at every corner and sits on it at slow_cold, where the
transistors give one code less than the model at -0.1015 V and one more at 0.2535 V. The
model takes the converter's line timing, the sub-DAC steps and the thresholds at the OTA's
output common mode from block simulations at the corner (Design failures, Model agreement
on its limit). `sndr` is a stretch row and gates nothing. `residue_settling` is judged
twice. `signoff/demica.toml` runs the core inside the analog core, and `signoff/bitblock.toml`
runs the bit block alone with its bias and switch lines from the bench (`doc/layout.rst`),
so that only drawn cells are simulated. In the same run the second gave 0.00023 %,
0.00008 % and 0.0156 % on the extracted netlist, and signed off with SIGNOFF PASS. At
typical the eight DC inputs convert to codes 30, 381, 385, 472, 638, 642, 837 and 993,
against 32, 382, 386, 473, 638, 642, 836 and 992 for an ideal converter. The model's own
typical figures, from `make model_record` with the parameters of that run, are an SFDR of
71.05 dB, a worst DNL of 0.27 LSB and a worst INL of 0.41 LSB. The OTA's worse phase margin
is that of the cycle-1 loop (both capacitors in feedback) at every corner. Active power at
typical includes 4.0 uW from the references, and at fast_hot it was 249.2 uW, where the
specification sets no limit.

The crossings of the specification's ranges and the plan review's runs outside sign-off
(`make crossings`, `make review`) were made on the schematic before the core was drawn. Every
crossing figure was met (`doc/crossings.rst`). They have not been run again on the extracted
core (`signoff/pending`). Of the review runs only R5, with the supplies apart, missed its row
(`doc/design_review.rst`). Its two runs were made again on the core extracted once PD went
through the level shifter, and met it (below).

## Sign-off time

`signoff run` starts the benches in the order of the locked rows, longest first: the three
`adc_dc` runs, the three `wakeup` runs, the 33 `bitblock_dc` runs (nominal and 10 mismatch
samples at each corner), and the short benches last. The last whole `.ci/run`, on a clean
clone of commit 9cc1b3a with an empty HOME, took 96 minutes and 595 CPU-minutes on
8 cores, which misses the specification's 30-minute aim (`signoff/pending`). Each `adc_dc`
run starts three ngspice processes, so for the first 33 minutes 14 processes shared the
8 cores beside `signoff/bitblock.toml`. `adc_dc` took 32 to 33 minutes a corner and `wakeup`
17 to 19. The `bitblock_dc` runs took 13 to 16 minutes while they shared the machine with
`adc_dc`, and about 8 minutes after. The planted faults took 14 minutes after the rest.

In this change the `model` bench was dropped, so the eight inputs are converted on
transistors once a corner. `adc_dc` converts them in two decks of four inputs side by side,
while the model's block simulations run on a third process and finish first. The design changes
of the same change cost little time. Three `bitblock_dc` runs at typical, started together
on one machine, took 563 s before them, 590 s with the taller Miller capacitors and 633 s
with the sequencer line latches as well (Design failures). The whole run is long because its
CPU time does not fit in 30 minutes on 8 cores, and because the machine was oversubscribed
while `adc_dc` ran.

Each change below was checked at every corner on the extracted core in `signoff sim`, on a
machine shared with other runs:

| Bench | Change | Result | Run time a corner |
|---|---|---|---|
| adc_dc | the eight inputs in two decks of four side by side, the model's block simulations beside them, and the `model` bench dropped | at typical the same eight codes (32, 381, 385, 473, 638, 642, 836, 991) and worst error (0.715 LSB) as the single deck, and at slow_cold and fast_hot the same worst error (0.715 LSB) as the last whole check | 19.2 to 6.7 minutes at typical, 16 CPU-minutes |
| wakeup | the first conversion compared with the second instead of the third, active power over the second, 28 us instead of 38 us | with the old deck the three conversions gave code 836 at every corner, and the second and third 157.552 and 157.550 uW at typical, 101.655 and 101.653 uW at slow_cold, 249.680 and 249.677 uW at fast_hot | 10 us less to simulate, 6.2 minutes before |
| bitblock_settle | step limit 2 ns to 10 ns | settling error 0.000302 to 0.000168 % at typical, 0.000570 to 0.000604 % at slow_cold, 0.01515 to 0.01505 % at fast_hot | 12.8 to 10.6, 13.4 to 10.3 and 13.3 to 10.2 minutes |

The earlier changes, from before this one, were checked the same way:

| Bench | Change | Result | Run time a corner |
|---|---|---|---|
| adc_dc | step limit 2 ns to 10 ns, at reltol 1e-3 | same eight codes | 18.8 to 14.8 minutes |
| wakeup | reltol 1e-4 to 1e-3 and step limit 2 ns to 10 ns | READY and first code within 0.05 ns, same codes, power within 0.006 % | 13 to 6 minutes |
| bitblock_dc | 24 clock periods instead of 32, step limit 2 ns to 10 ns | slope error 0.0449 to 0.0452 % at typical, 0.0230 to 0.0232 % at slow_cold, 0.0337 to 0.0339 % at fast_hot | 5 to 3.3 minutes |

The shorter `bitblock_dc` deck keeps the first measurement where it was and drops the
zero-input measurement and the cycles that nothing measured. Its residue at zero input now
comes from the line through the two opposite inputs. `adc_dc` went to reltol 1e-3 earlier,
after the same eight codes as 1e-4 on the schematic at every corner (1589 s and 945 s at
typical). At 1e-3 `bitblock_dc` moved the slope error by up to 0.0023 points, so it keeps
1e-4.

A bit block driven by PWL switch lines in place of the clock generator was also tried for
`bitblock_dc`, with the bias, ladder and comparators of the core, the decode of
`doc/core.rst` and the clock generator's edge times (`scripts/switch_lines.tcl`). It ran in
about half the time, but the slope follows the shape of the line edges and not only their
times (for pair B those of `b_tv` and `b_tv_b`, which end its sample), and only the
recorded waveforms of the clock generator gave its slope again, in as long a run (Design
failures, "Switch lines from PWL sources moved the residue slope"). So the converter's
slope rows keep the transistor clock generator. The drawn core's own settling bench uses
those lines, since there the settling error is the same as inside the core.

## Using the macro

| Pin | Direction | Use |
|---|---|---|
| AVDD, DVDD, VSS | supply | 1.08 to 1.32 V each, from one regulator or two |
| VINP, VINN | input | 0.8 V peak-to-peak differential full scale around 0.6 V |
| VREFP, VREFN, VCM | input | 0.8 V, 0.4 V and 0.6 V |
| CLK | input | 1.2 MHz bit clock, 12 clocks per conversion |
| PD | input | high in power-down, and the sequencer's only reset |
| CODE[9:0] | output | offset binary, valid while DONE is high |
| DONE | output | high for one clock when a code is out |
| READY | output | rises on the fifth rising CLK edge after PD falls |

The host must hold PD high while either supply ramps, because PD is the only reset. AVDD and
DVDD may come from separate regulators. PD reaches the analog cells through one level shifter
on AVDD (Analog core, section PD level shifter), so no PMOS there keeps gate drive in
power-down whichever supply is higher. With AVDD at 1.32 V and DVDD at 1.08 V the AVDD current
in power-down was 0.179 uA at ff and 70 C, and 0.146 uA with the two swapped, against 1 uA
(`pd_current` in the R5 runs of `make review`, core extracted). The DVDD current, which no row
limits, was 0.756 uA and 1.024 uA in those runs. At fast_hot the table's 0.179 uA of AVDD is
higher than the 0.152 uA from before the shifter, mostly the gate leakage of the PD
pull-downs, which now comes from AVDD through the shifter. Conversion
with the supplies apart has not been run.

No phase stores the OTA offset, so it appears at the input. In the typical `bitblock_dc`
mismatch run of the last `make check` the residue at zero input spread over 1.55 mV (one
sigma, 10 seeds).

## Running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Magic, Netgen,
KLayout (and its Python module under `$PYTHON_EXE` for the layout pictures), tclsh with
tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD with Yosys and the
OpenROAD flow scripts under `$FLOW_HOME` for the sequencer's flow. The datasheet pictures
need gnuplot. It also needs `signoff`, the sign-off
command, which judges every row against the specification. The last line of
`signoff run` decides, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem cells, the sequencer for d_cosim, the drawn core, and the eight DC inputs at typical |
| `make check` | the test command: build, the project's own tests, `signoff run` on `signoff/demica.toml` and `signoff/bitblock.toml` side by side, then the pending list |
| `make test` | the tests of the Tcl measurement scripts alone |
| `make layout` | the drawn core, `build/layout/ota.gds` and `build/layout/bitblock.gds` |
| `make plots` | the layout pictures in `doc/` |
| `make datasheet` | the datasheet's OTA loop, wake-up and residue pictures, from typical runs outside sign-off |
| `make lines` | the switch lines of the bit block's own settling bench, from `scripts/switch_lines.tcl` |
| `make crossings`, `make review` | benches outside sign-off at the crossings of the ranges and for the plan review |

The last whole `make check` took 96 minutes on 8 cores, and an `adc_dc` run 32 to 33 minutes in it.
