# DEMICA

DEMICA is a 10-bit, 100 kS/s cyclic ADC hard macro in IHP SG13G2. One 1.5-bit bit block,
two capacitor pairs around one OTA, is used ten times per conversion, and a SystemVerilog
sequencer forms the code with redundant-digit correction. The converter wakes from
power-down in five clock edges. The cell ports and the switch plan are in `doc/core.rst`.

## Status

The design is a first cut in progress. No figure of the specification has been measured
on transistors yet, so this README has no table of results. Every row, cell and fault
that is not met or not built is listed in `signoff/pending` with its reason.

## Running

The project needs ngspice 45, xschem, Icarus Verilog 13, tclsh with tcllib, GNU make,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.

| Command | What it does |
|---|---|
| `make` | netlists from the xschem cells, the sequencer for d_cosim, and the eight DC inputs at typical |
| `make check` | the test command: build, the project's own tests, `signoff run signoff/demica.toml`, then the pending list |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off.
