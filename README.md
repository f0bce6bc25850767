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

Every figure below comes from the schematic (xschem netlists with estimated wire loads,
no layout). Figures at typical, and those of `ota_ac`, `bias_startup`, `bitblock_dc`,
`bitblock_settle` and `pd_current` at every corner, come from `signoff sim signoff/demica.toml BENCH
--corner CORNER`. The slow_cold and fast_hot figures of `adc_dc` and `wakeup` come from
the same decks that signoff wrote at typical, run in plain ngspice with the corner's model
sections, temperature and supplies. `make check` runs every bench at every corner again.
Rows that are not met, or not built yet, are in `signoff/pending` with their reasons.

| Row | Specification | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| ota_dc_gain | at least 73 dB | 84.1 dB | 83.8 dB | 83.1 dB | ota_ac |
| ota_phase_margin | at least 60 deg | 69.8 deg | 69.1 deg | 69.3 deg | ota_ac |
| cmfb_phase_margin | at least 45 deg | 74.1 deg | 74.7 deg | 73.8 deg | ota_ac |
| bias_startup | at most 1 us | 0.41 us | 0.49 us | 0.37 us | bias_startup |
| residue_slope | 2 +/- 0.15 % | 0.054 % | 0.005 % | 0.027 % | bitblock_dc |
| residue_slope_mismatch | 2 +/- 0.15 %, 10 seeds | 0.095 % | 0.047 % | 0.069 % | bitblock_dc |
| residue_settling | at most 0.05 % | 0.0002 % | 0.0002 % | 0.0001 % | bitblock_settle |
| convert_typical | at most 2 LSB | 0.71 LSB | | | adc_dc |
| dc_inputs | at most 2 LSB | 0.71 LSB | 0.48 LSB | 0.71 LSB | adc_dc |
| ready_time | at most 4.2 us | 3.34 us | 3.34 us | 3.34 us | wakeup |
| first_conversion | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | wakeup |
| first_code_time | at most 14.2 us | 13.34 us | 13.34 us | 13.34 us | wakeup |
| active_power | at most 240 uW | 156.5 uW | | | wakeup |
| pd_current | at most 1 uA | 0.007 uA | 0.0004 uA | 0.153 uA | pd_current |

At typical the eight DC inputs convert to codes 31, 382, 386, 473, 638, 642, 836 and 992,
against 32, 382, 386, 473, 638, 642, 836 and 992 for an ideal converter. The OTA's worse
phase margin is that of the cycle-1 loop (both capacitors in feedback) at every corner.
Active power at typical is 150 uW on AVDD, 2.5 uW on DVDD and 4 uW from the references.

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
mismatch run the residue at zero input spread over 2.84 mV (one sigma, 10 seeds).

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

A whole `signoff run` takes tens of minutes on 8 cores, and `adc_dc` alone about 25 minutes
at typical.
