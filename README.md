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

The bit block and its OTA are drawn in Magic (`doc/layout.rst`), and every bench simulates
their extracted netlist. The cell ports and the switch plan are in `doc/core.rst`, the plan
review's findings and their tests in `doc/design_review.rst`, the runs at the crossings of the
specification's ranges in `doc/crossings.rst`, and the design faults met so far in
`doc/failures.rst`.

## Results

Every figure below comes from the last `make check`, run by `.ci/run` on a clean clone with
an empty HOME, in 57 minutes on 8 cores. The OTA and the bit block are simulated as their
extracted netlists (capacitance only, from `signoff/bitblock.toml`'s Magic extraction), and the
bias, ladder, comparators and clock generator as their xschem schematics with estimated wire
loads. In the same run both drawn cells passed DRC and LVS, and both planted faults were caught.
Rows that are not met, or not built yet, are in `signoff/pending` with their reasons.

| Row | Specification | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ota_dc_gain | at least 73 dB | 84.1 dB | 83.8 dB | 83.1 dB | ota_ac |
| ota_phase_margin | at least 60 deg | 64.5 deg | 64.4 deg | 63.5 deg | ota_ac |
| cmfb_phase_margin | at least 45 deg | 74.3 deg | 74.7 deg | 74.1 deg | ota_ac |
| bias_startup | at most 1 us | 0.45 us | 0.55 us | 0.41 us | bias_startup |
| residue_slope | 2 +/- 0.15 % | 0.045 % | 0.023 % | 0.034 % | bitblock_dc |
| residue_slope_mismatch | 2 +/- 0.15 %, worst of 10 seeds | 0.089 % | 0.063 % | 0.055 % | bitblock_dc |
| residue_settling | at most 0.05 % | 0.0002 % | 0.0001 % | 0.015 % | bitblock_settle |
| convert_typical | at most 2 LSB | 0.72 LSB | | | adc_dc |
| dc_inputs | at most 2 LSB | 0.72 LSB | 0.72 LSB | 0.72 LSB | adc_dc |
| ready_time | at most 4.2 us | 3.34 us | 3.34 us | 3.34 us | wakeup |
| first_conversion | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | wakeup |
| first_code_time | at most 14.2 us | 13.34 us | 13.34 us | 13.34 us | wakeup |
| active_power | at most 240 uW | 157.5 uW | | | wakeup |
| pd_current | at most 1 uA | 0.007 uA | 0.0004 uA | 0.152 uA | pd_current |

`residue_settling` is met in `signoff/demica.toml` and in `signoff/bitblock.toml` alike, but
the second counts it as extracted only when every cell in its bench is drawn, so that row is
still pending there. At typical the eight DC inputs convert to codes 32, 381, 385, 473, 638,
642, 836 and 991, against 32, 382, 386, 473, 638, 642, 836 and 992 for an ideal converter. The
OTA's worse phase margin is that of the cycle-1 loop (both capacitors in feedback) at every
corner, and the extracted OTA has about 5 degrees less than its schematic. Active power at
typical includes 4.0 uW from the references, and at fast_hot it was 249.7 uW, where the
specification sets no limit.

The crossings of the specification's ranges and the plan review's runs outside sign-off
(`make crossings`, `make review`) were made on the schematic before the core was drawn. Every
crossing figure was met (`doc/crossings.rst`). Of the review runs only R5, with the supplies
apart, missed its row (`doc/design_review.rst`).

## Sign-off time

`signoff run` starts the benches in the order of the locked rows, so the 33 runs of
`bitblock_dc` (nominal and 10 mismatch samples at each corner) go before `adc_dc` and
`wakeup`, and the order of the benches in `signoff/demica.toml` does not change that. With
the core extracted a `bitblock_dc` run takes about 8 minutes on a loaded machine, so these
runs alone are about 260 CPU-minutes. The whole `make check` took 57 minutes on 8 cores
in its last run, well over the specification's 30-minute aim.

Two option changes were tried, each against the same deck at 1e-4:

| Bench | Netlist | Corner | reltol 1e-4 | reltol 1e-3 | Kept |
|---|---|---|---|---|---|
| adc_dc | schematic | slow_cold | codes 32 382 386 473 638 642 836 992, 1609 s | same codes, 869 s | 1e-3 |
| adc_dc | schematic | fast_hot | codes 31 382 386 473 638 642 836 992, 1800 s | same codes, 1048 s | 1e-3 |
| bitblock_dc | core extracted | typical | slope error 0.0449 %, 488 s | 0.0454 %, 277 s | 1e-4 |
| bitblock_dc | core extracted | slow_cold | slope error 0.0230 %, 430 s | 0.0207 %, 273 s | 1e-4 |

The `adc_dc` runs were made in plain ngspice from the decks that signoff wrote, on the
schematic without the estimated wire loads of the drawn cells. An earlier run at typical gave
the same eight codes at both tolerances (1589 s and 945 s). `adc_dc` now sets 1e-3 in its own
deck.
At 1e-3 `bitblock_dc` moved the slope error by up to 0.0023 percentage points, so it keeps
1e-4. A shorter `bitblock_dc` deck is the next step.

## Using the macro

| Pin | Direction | Use |
|---|---|---|
| AVDD, DVDD, VSS | supply | 1.08 to 1.32 V, from one regulator |
| VINP, VINN | input | 0.8 V peak-to-peak differential full scale around 0.6 V |
| VREFP, VREFN, VCM | input | 0.8 V, 0.4 V and 0.6 V |
| CLK | input | 1.2 MHz bit clock, 12 clocks per conversion |
| PD | input | high in power-down, and the sequencer's only reset |
| CODE[9:0] | output | offset binary, valid while DONE is high |
| DONE | output | high for one clock when a code is out |
| READY | output | rises on the fifth rising CLK edge after PD falls |

The host must hold PD high while either supply ramps, because PD is the only reset. AVDD and
DVDD must come from one regulator. PD is buffered again on AVDD inside every analog cell, and
the PMOS of that first inverter takes PD at the DVDD level. With AVDD at 1.32 V and DVDD at
1.08 V it conducts, and the AVDD current in power-down was 1.58 uA at ff and 70 C
(`make review`, schematic), against 1 uA.

No phase stores the OTA offset, so it appears at the input. In the typical `bitblock_dc`
mismatch run of the last `make check` the residue at zero input spread over 1.82 mV (one
sigma, 10 seeds).

## Running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Magic, Netgen,
KLayout (and its Python module under `$PYTHON_EXE` for the layout pictures), tclsh with
tcllib, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off
command, which judges every row against the specification. The last line of
`signoff run` decides, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem cells, the sequencer for d_cosim, the drawn core, and the eight DC inputs at typical |
| `make check` | the test command: build, the project's own tests, `signoff run` on `signoff/demica.toml` and `signoff/bitblock.toml` side by side, then the pending list |
| `make test` | the tests of the Tcl measurement scripts alone |
| `make layout` | the drawn core, `build/layout/ota.gds` and `build/layout/bitblock.gds` |
| `make plots` | the layout pictures in `doc/` |
| `make crossings`, `make review` | benches outside sign-off at the crossings of the ranges and for the plan review |

A whole `make check` took 57 minutes on 8 cores, and an `adc_dc` run about 21 minutes.
