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

The cell ports and the switch plan are in `doc/core.rst`, the plan review's findings and
their tests in `doc/design_review.rst`, and the design faults met so far in
`doc/failures.rst`.

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads,
no layout) and names the `signoff sim signoff/demica.toml BENCH --corner CORNER` run that
made it. Rows that are not met, or not run at every corner yet, are in `signoff/pending`
with their reasons.

| Row | Specification | Figure | Run |
|---|---|---|---|
| ota_dc_gain | at least 73 dB | 84.1 dB typical, 83.8 dB slow_cold, 83.1 dB fast_hot | ota_ac, each corner |
| ota_phase_margin | at least 60 deg | 69.8 deg typical, 69.1 deg slow_cold, 69.3 deg fast_hot (cycle-1 loop, the worse) | ota_ac, each corner |
| cmfb_phase_margin | at least 45 deg | 74.1 deg typical, 74.7 deg slow_cold, 73.8 deg fast_hot | ota_ac, each corner |
| bias_startup | at most 1 us | 0.41 us typical, 0.49 us slow_cold, 0.37 us fast_hot | bias_startup, each corner |
| residue_slope | 2 +/- 0.15 % | 0.054 % typical | bitblock_dc, typical |
| residue_slope_mismatch | 2 +/- 0.15 % | 0.095 % worst of 10 seeds, typical | bitblock_dc, typical |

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
DVDD must come from one regulator. PD is buffered again on AVDD inside every analog cell, but
a large difference between the two supplies still leaks in the power-down cut devices.

No phase stores the OTA offset, so it appears at the input. In the typical `bitblock_dc`
mismatch run the residue at zero input spread over 2.84 mV (one sigma, 10 seeds).

## Running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, tclsh with tcllib,
GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off
command, which judges every row against the specification. The last line of
`signoff run` decides, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem cells, the sequencer for d_cosim, and the eight DC inputs at typical |
| `make check` | the test command: build, the project's own tests, `signoff run signoff/demica.toml`, then the pending list |
| `make test` | the tests of the Tcl measurement scripts alone |

A whole `signoff run` takes tens of minutes on 8 cores, and `adc_dc` alone about 25 minutes
at typical.
