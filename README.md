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

The datasheet is `doc/datasheet.rst`. Every cell of the analog core is drawn in Magic
(`doc/layout.rst`), and every bench simulates the extracted netlists, signoff's own
extraction with the parallel fingers of each device merged (`make extracted`). The cell
ports, the switch plan and the rows of the drawn cells are in `doc/core.rst`, the plan
review's findings and their tests in `doc/design_review.rst`, the runs at the crossings of the
specification's ranges in `doc/crossings.rst`, and the design faults met so far in
`doc/failures.rst`.

## Results

Every figure below comes from the whole `make check` run by `.ci/run` on a clean clone of
commit db39b51. The last whole check, on commit 530dedf, gave every figure of both tables
and every area again to the digits shown (its time is under Sign-off time). All seven cells are
simulated as signoff's own extraction (capacitance only) with their parallel fingers merged
(`make extracted`), and signoff's table reported no row on a schematic. Only the wires between
cells are still estimated, as `cparasitic` loads in `spice/adc_analog.spice` (PD at the AVDD
level 30 fF, `vbn` and `vbp` 10 fF each, `ph1` 15 fF, each comparator output 5 fF) and in the
benches that join cells themselves (`bias_startup`, `ota_ac`, `level_shifter`). The model rows
come from the real-number model in `rtl/adc_model.sv`, whose parameters the `adc_dc` bench
takes from its own block simulations at each corner. In the same run all seven cells passed
DRC and LVS, all four planted faults were caught, and every configuration ended in SIGNOFF
PASS but `signoff/comparator.toml`, which ended in SIGNOFF OPEN on its pending row. What is
not met is in `signoff/pending` with its reason. The commit after that run moved the
procedures that the layout scripts share into three files of their own. The seven GDS files
that it writes equal those of the run on every layer and in every label (KLayout, shape by
shape). Beside that it changed only documents, the pending list's reasons, and the
Makefile's comments and layout dependencies.

| Row | Specification | typical | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| ota_dc_gain | at least 73 dB | 84.8 dB | 84.7 dB | 83.4 dB | ota_ac | extracted |
| ota_phase_margin | at least 60 deg | 79.9 deg | 79.7 deg | 78.7 deg | ota_ac | extracted |
| cmfb_phase_margin | at least 45 deg | 79.9 deg | 80.1 deg | 79.8 deg | ota_ac | extracted |
| bias_startup | at most 1 us | 0.52 us | 0.65 us | 0.47 us | bias_startup | extracted |
| residue_slope | 2 +/- 0.15 % | 0.039 % | 0.021 % | 0.057 % | bitblock_dc | extracted |
| residue_slope_mismatch | 2 +/- 0.15 %, worst of 10 seeds | 0.082 % | 0.048 % | 0.099 % | bitblock_dc | extracted |
| residue_settling | at most 0.05 % | 0.0001 % | 0.0004 % | 0.012 % | bitblock_settle | extracted |
| convert_typical | at most 2 LSB | 0.34 LSB | | | adc_dc | extracted |
| dc_inputs | at most 2 LSB | 0.34 LSB | 0.34 LSB | 0.71 LSB | adc_dc | extracted |
| ready_time | at most 4.2 us | 3.34 us | 3.34 us | 3.34 us | wakeup | extracted |
| first_conversion | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | wakeup | extracted |
| first_code_time | at most 14.2 us | 13.34 us | 13.34 us | 13.34 us | wakeup | extracted |
| active_power | at most 240 uW | 182.6 uW | | | wakeup | extracted |
| pd_current | at most 1 uA | 0.010 uA | 0.0007 uA | 0.183 uA | pd_current | extracted |
| model_agreement | at most 1 LSB | 0.64 LSB | 0 LSB | 0 LSB | adc_dc | model against the extracted cells |
| model_residue_upper | 195.9 to 196.1 mV | 195.98 mV | | | model_residue | model |
| model_residue_lower | -196.1 to -195.9 mV | -195.98 mV | | | model_residue | model |
| sndr (stretch) | at least 58 dB | 57.47 dB | 58.15 dB | 57.22 dB | adc_dc | model, noise from .noise of the extracted core |
| sequencer_bench | 0 failures | 0 | | | sequencer_bench | RTL |
| sequencer_reset | 0 unknown outputs | 0 | | | sequencer_reset | RTL |
| flow_violations | 0 | 0 | | | sequencer_flow | routed sequencer |
| flow_setup_slack | at least 0 ns | 2.07 ns | | | sequencer_flow | routed sequencer |
| flow_hold_slack | at least 0 ns | 0.08 ns | | | sequencer_flow | routed sequencer |

Each drawn cell has its own configuration with one row on that cell alone, at every corner
on its extraction. These rows are the project's own (`doc/core.rst`, "Rows of the drawn
cells"), and the same run gave:

| Configuration | Row | Limit | typical | slow_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|
| `signoff/bitblock.toml` | residue_settling, bit block alone | at most 0.05 % | 0.00013 % | 0.00015 % | 0.0121 % | SIGNOFF PASS |
| `signoff/bias.toml` | bias_alone_startup | at most 1 us | 0.44 us | 0.56 us | 0.39 us | SIGNOFF PASS |
| `signoff/comparator.toml` | comparator_threshold_error, worst of 10 seeds | at most 20 mV | 19.04 mV | 20.21 mV | 15.41 mV | SIGNOFF OPEN |
| `signoff/ladder.toml` | ladder_threshold_error | at most 5 mV | 0.43 mV | 1.12 mV | 0.30 mV | SIGNOFF PASS |
| `signoff/clockgen.toml` | clock_break_before_make | at least 0.01 ns | 2.51 ns | 3.16 ns | 2.28 ns | SIGNOFF PASS |
| `signoff/level_shifter.toml` | level_shifter_parked, share of AVDD | at least 0.9 | 0.99999 | 0.99999 | 0.99997 | SIGNOFF PASS |

The comparator misses its own row by 0.2 mV at slow_cold, in one of ten seeds. About 9 mV
of that corner's error comes from the OTA's outputs sitting 11.6 mV below the taps' common
mode, and the rest is mismatch. Three attempts and why the layout moves the threshold are in
Design failures, "Comparator threshold error".

The cells' areas as signoff measured them in that run:

| Cell | Area | Instances |
|---|---|---|
| bitblock, with the OTA (19,213 um2) inside | 92,499 um2 | 1 |
| comparator | 3,301 um2 | 2 |
| ladder | 4,462 um2 | 1 |
| bias | 1,631 um2 | 1 |
| clockgen | 10,990 um2 | 1 |
| level_shifter | 257 um2 | 1 |
| sum of the instances | 116,442 um2 | |

The cells are not yet placed side by side in one macro, so the sum leaves out the wiring
between them and the sequencer.

| | |
|---|---|
| ![bit block](doc/bitblock_layout.png) | ![OTA](doc/ota_layout.png) |
| ![comparator](doc/comparator_layout.png) | ![ladder](doc/ladder_layout.png) |
| ![bias](doc/bias_layout.png) | ![level shifter](doc/level_shifter_layout.png) |

![clock generator](doc/clockgen_layout.png)

Drawing the last five cells moved these figures, each against the whole check of commit
b9b29aa, where those cells were schematics with estimated wire loads:

- The comparator thresholds at the residue instants are now +/-99.95, +/-101.85 and
  +/-96.45 mV at typical, slow_cold and fast_hot, against +/-102.55, +/-112.45 and
  +/-92.25 mV. Most of the change is the comparator's resizing for its own row (stronger
  tail, larger pairs), which halved how far its threshold follows the common mode. The OTA
  outputs sat at 594.0, 585.6 and 607.9 mV at those instants.
- The blank after a rising edge is 13.3, 16.8 and 12.1 ns on the extracted clock generator
  (`clockgen_gaps`), against 8.6, 10.2 and 8.2 ns on its schematic without wire loads
  (`signoff sim --schematic` on this commit). The late blank, the equaliser pulse and the
  strobe grew with it, and every order of `doc/core.rst` still holds.
- Active power at typical went from 178.1 to 182.6 uW, and at slow_cold and fast_hot from
  116.2 and 279.4 to 119.7 and 284.9 uW, where the specification sets no limit.
- The slope error rose at fast_hot from 0.042 to 0.057 % nominal and from 0.077 to 0.099 % in
  the worst seed, and fell at slow_cold from 0.049 to 0.021 %. The comparators' input devices
  on the OTA outputs grew fourfold in area, and their strobe kick is part of the residue, but
  we have not separated the causes.
- At fast_hot the eight inputs converted to codes 32, 382, 386, 473, 638, 642, 837 and 993,
  0.71 LSB from the endpoint line at worst, against 0.34 LSB before, and at typical and
  slow_cold to 31, 382, 386, 473, 638, 642, 837 and 993 as before. At typical the model gave
  639 for the fifth input, so `model_agreement` is 0.64 LSB against 0 before.
- `bias_startup` rose from 0.48, 0.58 and 0.43 us to 0.52, 0.65 and 0.47 us, with the
  extracted bias and the bias wires' 10 fF loads now in that bench.

`model_agreement` compares the model without sample noise with the transient, which has
none (Design failures, "Model held to a noiseless transient with noise"). `sndr` is a
stretch row and gates nothing. `residue_settling` is judged twice: `signoff/demica.toml` runs
the core inside the analog core, and `signoff/bitblock.toml` runs the bit block alone with its
bias and switch lines from the bench (`doc/layout.rst`). The model's own typical figures, from
`make model_record` with the parameters of the check of commit b9b29aa, are an SFDR of
74.03 dB, a worst DNL of 0.33 LSB and a worst INL of 0.39 LSB. `make model_record` was not
run again on this change. In the ten typical mismatch samples of `bitblock_dc` of that earlier
check the residue at zero input spread over 3.19 mV (one sigma), against 1.55 mV before the
OTA's new cut; we have not looked into why.

`make crossings` and `make review` were not run again on this change. Their figures in
`doc/crossings.rst` and `doc/design_review.rst` are from the core extracted with the other
cells as schematics.

## Sign-off time

The last whole `.ci/run`, on a clean clone of commit 530dedf with `../shared` beside it and
nothing else running, was green in 39.2 minutes with 269 CPU-minutes of user time on 8
cores (from `time`). The runs of `signoff/demica.toml` took 33.6 minutes and its faults 5.3
minutes after them, and the configurations of the drawn cells ended 24 minutes after the
start. The run before it, on commit 863b33f, whose decks and netlists are the same, took
50.3 minutes and 345 CPU-minutes, with 42.9 and 6.8 minutes for the runs and faults of
`signoff/demica.toml`. Only a comment differs between the two commits, so the machine's
speed alone moved the whole check by over a quarter.

The run on a clean clone of commit db39b51, with nothing else running, was green in 47.7
minutes with 329 CPU-minutes of user time on 8 cores (from `time`). The runs of
`signoff/demica.toml` took 41.0 minutes and its faults 6.1 minutes after them. The six
configurations of the drawn cells ran one after another beside it and were done 31 minutes
after the start, so they set none of the wall time. Their spec
runs took 380 s (bit block), 668 s (clock generator, three runs of about 110 CPU-seconds
each alone), 623 s (comparator, 30 runs), 57 s (bias), 37 s (ladder) and 29 s (level
shifter), and KLayout's DRC 26 to 277 s a cell, all on one worker beside the eight of
`signoff/demica.toml`. The same decks of `signoff/demica.toml` took 9.4 minutes longer than
in the run of commit b9b29aa. Drawing added the extracted wiring of 290 clock-generator
devices and both comparators to every deck that holds the analog core, and the cells'
own runs shared the machine. One `adc_dc` run at typical on the drawn cells, run with
`signoff sim` before commit 761a0ef while three other jobs shared the machine, took 36.9
CPU-minutes against 26.4 on commit a870987 on a lightly loaded one. We have not separated
the two causes.

The run before, on commit b9b29aa with `../shared` beside it and
nothing else running, was green in 38.0 minutes with 248 CPU-minutes of user time on 8
cores (from `time`). Both configurations ended in SIGNOFF PASS and all four faults were
caught. The runs of `signoff/demica.toml` took 31.6 minutes and its faults 6.1 minutes
after them. The run before it, on commit b126096 with the same decks, took 42.3 minutes and
281 CPU-minutes. The machine was slower in that run than in the one on commit a870987,
since decks that had not changed took 30 to 50 % longer: the conversion decks of `adc_dc` 1,251 to 1,329
seconds against 960 to 997, and the settling runs of `signoff/bitblock.toml` 469 seconds
against 326. The run on a clean clone of commit a870987 took 38.0
minutes and 249 CPU-minutes, with the runs of `signoff/demica.toml` in 30.7 minutes and the
faults in 7.1. All of them miss the specification's 30 minutes and the 200 CPU-minutes, so
`ci_time` stays in `signoff/pending`. The first whole run of
this work, on commit 0339307, took 52.4 minutes and 315 CPU-minutes.

`signoff run` starts the runs in the order of the locked rows, longest first: the three
`adc_dc` runs, the three `wakeup` runs, the three settling runs, the 33 `bitblock_dc` runs
(nominal and 10 mismatch samples at each corner), and the short benches last, on eight
workers beside the one worker of `signoff/bitblock.toml`. Each `adc_dc` run starts three
ngspice processes, so the machine is oversubscribed while they run. The planted faults run
after the rest.

Each bench was run at typical with `signoff sim` on commit a870987, beside at most four
other ngspice processes, and timed with `time`. For `bitblock_dc` we ran the deck that
signoff wrote in the whole run of commit a870987 in plain ngspice. In that run eight or more
processes shared the cache, and a `bitblock_dc` run took 200 to 230 seconds against 167
seconds alone.

| Runs | Count | CPU-minutes each, alone | CPU-minutes in all, alone |
|---|---|---|---|
| `bitblock_dc`, nominal and mismatch | 33 | 2.8 | 92 |
| `adc_dc`, a corner (conversion decks 9.3 and 9.4, `bitblock_steps` 4.8, the rest 2.9) | 3 | 26.4 | 79 |
| `wakeup` | 3 | 4.9 | 15 |
| `bitblock_settle` | 3 | 4.4 | 13 |
| `pd_current` | 3 | 1.0 | 3 |

The slope runs are still the largest share, and they also set the tail. signoff gives each
planted fault two workers, so the capacitor fault's three `bitblock_dc` runs went in two
rounds and took 413 of the 424 seconds of the faults in the run of commit a870987.

A run's cost is close to the clock periods it simulates times the transistors in its deck,
and the time points go to the clock edges. This change cut both where no figure moved.

- The OTA and the bit block are simulated as signoff's own extraction with each group of
  parallel fingers merged into one device with `m` (`scripts/merge_fingers.tcl`, `make
  extracted`). Fingers merge where they share model, gate, bulk, the pair of drain and source
  nets, width, length and every other parameter, and the merged device takes their mean
  junction areas. The OTA goes from 169 to 57 devices and the bit block from 252 to 140, with
  every capacitor of the extraction kept. The kit scales each device's mismatch with
  1/sqrt(m w l), so a merged device keeps the mismatch of its drawn area.
- `bitblock_dc` samples each input for one period instead of two, as the converter's first
  conversion does, and simulates 19.5 clock periods instead of 23.5. It keeps the six periods
  of the wake-up before its first sample.
- `bitblock_settle` in `signoff/demica.toml` samples for one period and then two, as the
  converter's first two conversions after READY do, and ends at the last measurement, 12.5
  periods in each of its two runs instead of 16.
- `pd_current` simulates 4 us instead of 10 us and averages over the last 2 us as before.
  In a copy of the old deck that printed the AVDD current over each 1.67 us window, it held
  within 0.1 % from 0.8 us on at each corner.

Each change was run at every corner on the core extracted, with the OTA's new power-down cut
(`signoff sim`, on a machine shared with other runs). The figures before come from the decks
and netlist of the last whole check, those after from this change.

| Bench | Change | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| bitblock_dc | netlist, signoff's own extraction to fingers merged, new deck at a relative tolerance of 2e-4 and a 20 ns step limit | 0.038212 to 0.038174 % | 0.049206 to 0.049206 % | 0.041679 to 0.041679 % |
| bitblock_dc | the whole change, old deck on signoff's extraction to new deck on the merged one | 0.037799 to 0.037412 % | 0.049644 to 0.049431 % | 0.042566 to 0.041678 % |
| bitblock_dc | worst of 10 mismatch samples, signoff's extraction to merged, new deck at 2e-4 and 20 ns | 0.0754 to 0.0737 % | | |
| bitblock_settle | the whole change | 0.00027 to 0.00040 % | 0.00037 to 0.00044 % | 0.01243 to 0.01232 % |
| bitblock_settle, bit block alone | netlist | 0.000168 to 0.000168 % | 0.000050 to 0.000050 % | 0.01218 to 0.01205 % |
| pd_current | the whole change | 0.010142 to 0.010141 uA | 0.00075149 to 0.00075176 uA | 0.18307 to 0.18307 uA |

The slope error moved by at most 0.0009 points, inside the 0.0013 points that
`bitblock_dc` itself scatters by, and the settling error by at most 0.00014 points. Under
mismatch the two netlists draw differently, since signoff's extraction draws each finger and
the merged one each device, so their samples are not the same circuits. Their worst of ten
seeds at typical was 0.0754 % and 0.0737 %, with a spread (one sigma) of the slope error of
0.016 and 0.021 points. `adc_dc` and `wakeup` keep their decks and take the merged netlist.

The CPU time of each bench was not read in the whole run. At typical on a lightly loaded
machine one `bitblock_dc` run took 276 CPU-seconds with the old deck on signoff's extraction,
227 on the merged netlist and 195 with one-period samples as well (before the OTA's new cut),
and a `pd_current` run about 160 CPU-seconds for 10 us and 50 for 4 us.

We also tried, at typical, and left out:

- the comparators held in reset in the slope deck, which moved the slope error from 0.0754 %
  to 0.0724 % (their strobe kick is part of the residue) and ran no faster;
- ngspice's KLU solver, the trapezoidal rule, a relative tolerance of 2e-4 and a 20 ns step
  limit in the slope deck, which moved no slope by more than 0.0009 points but stopped some
  mismatch runs with a time step too small (Design failures, "Slope deck stopped at the fifth
  clock edge");
- a larger Newton iteration limit, which gave the same time points, since the rejected
  points are those that fail the truncation error, not Newton.

In the typical slope run 82 % of the 10,718 accepted time points fall in the 21 ns after a
clock edge, with a median step of 39 ps, and device evaluation takes 131 of its 166 seconds.
We then tried, on that deck in plain ngspice, and left out:

- the sample schedule 3 and 6 periods later, which gave 0.0379 % and 0.0380 % against
  0.0374 %, so the present deck stands 0.0005 points short of where the slope stops moving,
  inside its scatter, and a later deck would cost more;
- the two powered-down periods before PD falls dropped, which moved the slope error to
  0.0358 %, beyond the scatter, so the state at PD's fall depends on the clocked periods
  before it (we did not trace which nodes carry it);
- the deck started at its operating point with PD low and its first sample one or two edges
  later, which gave 0.0290 % and 0.0401 %, so the operating point is not the state that the
  core keeps while it converts;
- a charge tolerance (ngspice's chgtol) of 1e-13 instead of 1e-14, with the truncation
  factor trtol at 14 instead of 7, which took 4,422 time points instead of 10,718 and gave
  0.0376 % at typical and 0.0412 % against 0.0417 % at fast_hot, but 0.0394 % against
  0.0494 % at slow_cold (1e-13 alone gave 0.0389 % at typical, 1e-12 gave 0.0544 %, and trtol
  14 alone took 8,645 points for 0.0382 %);
- a relative tolerance of 2e-4 with a 20 ns step limit on the slow_cold sample that stopped
  before, which stopped again at 4.2657 us, where clock edge 5 begins, with a time step of
  2.5e-20 s and ngspice naming the node `clk`.

The slope deck now takes ngspice's KLU solver alone, with Gear, 1e-4 and 10 ns as before.
KLU spends about 9 seconds of a run on factoring where the default solver spent 25, and
with eight runs side by side a run took 164 to 202 seconds against 198 to 233 in the whole
run. The figures before come from the whole run of commit a870987, those after from the same
decks with KLU, in plain ngspice for the three corners and `signoff sim` for the ten typical
samples.

| Runs | typical | slow_cold | fast_hot |
|---|---|---|---|
| nominal | 0.0374117 to 0.0374118 % | 0.049431 to 0.049456 % | 0.041678 to 0.041691 % |
| worst of 10 mismatch samples | 0.073674 to 0.073649 % | | |
| slow_cold sample 7, sample 10 and fast_hot sample 2 | | 0.08431 to 0.08424 %, 0.06573 to 0.06574 % | 0.035766 to 0.035766 % |

No slope error moved by more than 0.00016 points, and every run ended, the slow_cold sample
10 and fast_hot sample 2 among them, which had stopped at 2e-4 and 20 ns. In the whole run of
commit b126096 all 33 slope runs ended, each within 0.00016 points of the run of commit
a870987, and the capacitor fault's runs took 390 seconds against 413, on the slower machine.

`bitblock_settle` with KLU gave the same settling error at slow_cold and fast_hot and
0.000369 % against 0.000403 % at typical, inside that deck's scatter, and keeps the default
solver, since its three runs would save about a minute in all.
The two conversion decks and `bitblock_steps` of `adc_dc` with KLU took 26.5 CPU-minutes at
typical, beside eight other processes, against 26.4 without it beside four, so they keep
the default solver too.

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
in power-down was 0.182 uA at ff and 70 C, and 0.150 uA with the two swapped, against 1 uA
(`pd_current` in the R5 runs of `make review` on commit b126096, core extracted). The DVDD
current, which no row limits, was 0.773 uA and 1.047 uA in those runs. At fast_hot the
table's 0.183 uA of AVDD is higher than the 0.152 uA from before the shifter, mostly the
gate leakage of the PD pull-downs, which now comes from AVDD through the shifter. With the supplies apart the
converter also converted its eight inputs at ff and 70 C, AVDD at 1.32 V and DVDD at 1.08 V
and the other way round, to the same codes as at typical, 0.343 LSB from the endpoint line
at worst (`adc_dc_avdd_high` and `adc_dc_dvdd_high` of `make review`, core extracted).
With AVDD up and DVDD down, the clock generator drives no line, so the PMOS of every
bit-block switch conducts and VREFP, VREFN, VCM, VINP and VINN draw current into the plate
pull-downs until DVDD is up. Bring DVDD up no later than AVDD, or leave the references and
inputs undriven until it is.

The DVDD current in power-down, which no row limits, rose with the drawn cells. In the last
check it was 1.14, 0.97 and 1.68 uA at typical, slow_cold and fast_hot, and `pd_current` at
fast_hot gave 1.68 uA on the extracted cells against 1.04 uA with every cell as its schematic
(`signoff sim`, commit 1c80b7f). We have not traced where the difference flows.

No phase stores the OTA offset, so it appears at the input. In the typical `bitblock_dc`
mismatch run of the last `make check` the residue at zero input (`residue_zero_mv`) spread
over 2.54 mV (sample standard deviation, 10 seeds).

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
| `make` | netlists from the xschem cells, the sequencer for d_cosim, the drawn cells, and the eight DC inputs at typical |
| `make check` | the test command: build, the project's own tests, `signoff run` on `signoff/demica.toml` beside the drawn cells' own configurations (`signoff/bitblock.toml` first, then comparator, ladder, bias, clock generator and level shifter), then the pending list |
| `make test` | the tests of the Tcl measurement scripts alone |
| `make layout` | every drawn cell, `build/layout/CELL.gds` |
| `make extracted` | signoff's extraction of every drawn cell with parallel fingers merged, `build/merged/CELL.spice`, which every configuration simulates |
| `make plots` | the layout pictures in `doc/` |
| `make datasheet` | the datasheet's OTA loop, wake-up and residue pictures, from typical runs outside sign-off |
| `make lines` | the switch lines of the bit block's own settling bench, from `scripts/switch_lines.tcl` |
| `make crossings`, `make review` | benches outside sign-off at the crossings of the ranges and for the plan review; `REVIEW_JOBS` names single review jobs |

The last whole `make check` took 39.2 minutes and 269 CPU-minutes on 8 cores (commit
530dedf). The one on commit b9b29aa, before the last five cells were drawn, took 38.0 minutes
and 248 CPU-minutes.
