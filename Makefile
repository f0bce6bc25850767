# DEMICA build, benches and checks

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := bias ota bitblock comparator ladder clockgen level_shifter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/demica.toml

.PHONY: all netlists cosim layout extracted plots datasheet model_record lines convert check test signoff pending crossings review clean

all: netlists cosim layout extracted convert

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory so that parallel runs do not collide.
# The bit block's ota symbol is found through the library path, and a missing symbol fails the build.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)' -o $(abspath $(@D)) $< >$@.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $@.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "symbol missing in $*"; rm -f $@; exit 1; }

DRAWN := comparator ladder bias clockgen level_shifter

layout: build/layout/bitblock.gds $(DRAWN:%=build/layout/%.gds)

# Magic writes the generated device cells beside the GDS, so it runs in build/layout.
LAYOUT_SHARED := layout/geometry.tcl layout/rows.tcl layout/devices.tcl

build/layout/bitblock.gds: layout/core.tcl layout/ota.tcl layout/bitblock.tcl $(LAYOUT_SHARED)
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/ota.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) >core.log 2>&1 </dev/null
	@test -s $@ -a -s $(@D)/ota.gds || { echo "Magic wrote no layout"; tail -20 $(@D)/core.log; exit 1; }

# Each of the other cells draws in a folder of its own, since Magic writes the generated
# device cells into its working folder and two runs would share their names. Magic exits
# 0 on a script error, so the old GDS is removed first and a missing one fails.
$(DRAWN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/draw.tcl $(LAYOUT_SHARED)
	@mkdir -p build/layout/$*
	@rm -f $@
	cd build/layout/$* && DRAWN_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/draw.tcl) >draw.log 2>&1 </dev/null
	@test -s $@ || { echo "Magic wrote no layout for $*"; tail -20 build/layout/$*/draw.log; exit 1; }

# The drawn cells as signoff extracts them, with parallel fingers merged into one device each,
# which is the netlist that both configurations simulate
extracted: build/merged/ota.spice build/merged/bitblock.spice $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/bitblock.gds scripts/merge_fingers.tcl
	signoff extract -D ota_extracted= -D bitblock_extracted= signoff/bitblock.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# The other drawn cells, each through its own configuration
$(DRAWN:%=build/merged/%.spice): build/merged/%.spice: build/layout/%.gds build/netlists/%.spice signoff/%.toml scripts/merge_fingers.tcl
	signoff extract -D $*_extracted= signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# Layout pictures for the documents, committed with this target
plots: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota.gds doc/ota_layout.png 500
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bitblock.gds doc/bitblock_layout.png 700
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png 600 || exit 1; done

# Switch lines for the benches that drive the bit block without the clock generator,
# committed with their generator
lines:
	tclsh scripts/switch_lines.tcl

# Datasheet curves from typical runs outside sign-off, committed with this target. The
# residue transfer takes pair B's parameters and the thresholds as the adc_dc bench printed
# them at typical in the make check of commit b9b29aa (core extracted).
PLOTS := build/plots
RESIDUE_SLOPE := 2.00075
RESIDUE_OFFSET := 0.000247917
THRESHOLD_HI := 0.10255
THRESHOLD_LO := -0.10255
datasheet: netlists cosim layout extracted plots
	signoff sim $(CONFIG) ota_ac --corner typical -j 1 --samples 0 --out $(PLOTS)/ota_ac
	gnuplot -c scripts/plot_ota_loop.gp $(PLOTS)/ota_ac/spec/ota_ac/typical/ota_loop.txt doc/ota_loop.png
	signoff sim $(CONFIG) wakeup --corner typical -j 1 --samples 0 --out $(PLOTS)/wakeup
	gnuplot -c scripts/plot_wakeup.gp $(PLOTS)/wakeup/spec/wakeup/typical/wakeup_wave.txt doc/wakeup.png
	gnuplot -c scripts/plot_residue.gp doc/residue_transfer.png $(RESIDUE_SLOPE) $(RESIDUE_OFFSET) $(THRESHOLD_HI) $(THRESHOLD_LO)

# The model's linearity and spectrum outside CI, to build/model_record and two pictures in
# doc/. TYPICAL_MODEL holds the bit block, sub-DAC and comparator parameters as the adc_dc bench
# printed them at typical in the make check of commit b9b29aa (core extracted), with the noise of
# benches/bitblock_noise.sp that it took (estimates from .noise, in volts). Cycle 1 and each
# gain-2 cycle carry the OTA's noise and the kT/C of the pair that samples their output.
MODEL_RECORD := build/model_record
IDEAL_MODEL := +sample_noise_rms=0 +residue_noise_rms=0
TYPICAL_MODEL := +gain1=1.00002 +offset1=-2.285e-05 +slope_a=1.99737 +offset_a=0.000224531 \
	+slope_b=2.00075 +offset_b=0.000247917 +dac_up_a=0.398551 +dac_down_a=0.398539 \
	+dac_up_b=0.399676 +dac_down_b=0.399675 +threshold_hi=0.10255 +threshold_lo=-0.10255 \
	+sample_noise_rms=72.6844e-6 +cycle1_noise_rms=172.643e-6 +residue_noise_rms=197.353e-6

# The histogram's sine is 0.5 dB over full scale so that it reaches both end codes.
HISTOGRAM := +points=262144 +cycles=409 +amplitude_dbfs=0.5

model_record:
	@mkdir -p $(MODEL_RECORD)
	iverilog -g2012 -o $(MODEL_RECORD)/model_tone.vvp rtl/sequencer.sv rtl/adc_model.sv benches/model_tone.sv
	vvp -n $(MODEL_RECORD)/model_tone.vvp +codes=$(MODEL_RECORD)/ideal_histogram.txt $(HISTOGRAM) $(IDEAL_MODEL) >$(MODEL_RECORD)/ideal_histogram.log
	vvp -n $(MODEL_RECORD)/model_tone.vvp +codes=$(MODEL_RECORD)/typical_histogram.txt $(HISTOGRAM) $(TYPICAL_MODEL) >$(MODEL_RECORD)/typical_histogram.log
	tclsh scripts/linearity.tcl $(MODEL_RECORD)/ideal_histogram.txt $(MODEL_RECORD)/ideal_linearity.txt >$(MODEL_RECORD)/ideal_linearity_figures.txt
	tclsh scripts/linearity.tcl $(MODEL_RECORD)/typical_histogram.txt $(MODEL_RECORD)/typical_linearity.txt >$(MODEL_RECORD)/typical_linearity_figures.txt
	tclsh benches/model_sndr.tcl -folder $(MODEL_RECORD)/ideal_tone $(IDEAL_MODEL) >$(MODEL_RECORD)/ideal_tone_figures.txt
	tclsh benches/model_sndr.tcl -folder $(MODEL_RECORD)/typical_tone $(TYPICAL_MODEL) >$(MODEL_RECORD)/typical_tone_figures.txt
	@tail -n +1 $(MODEL_RECORD)/*_figures.txt
	gnuplot -c scripts/plot_linearity.gp $(MODEL_RECORD) doc/model_dnl_inl.png
	gnuplot -c scripts/plot_spectrum.gp $(MODEL_RECORD) doc/model_spectrum.png

cosim: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The eight inputs at typical, transistor and model codes side by side
convert: netlists cosim layout extracted
	signoff sim $(CONFIG) adc_dc --corner typical --out build/convert
	@cat build/convert/spec/adc_dc/typical/codes_side_by_side.txt

test: netlists
	tclsh tests/run.tcl

signoff: netlists cosim layout extracted
	signoff run $(CONFIG)
	signoff run signoff/bitblock.toml

# Benches outside sign-off, four ngspice runs at a time unless CROSSINGS_SLOTS is set, results under
# build/crossings and build/review.
# Run one of the two targets at a time, since each keeps its own count of runs.
crossings: netlists cosim layout extracted
	tclsh scripts/crossings.tcl crossings

# REVIEW_JOBS names single review jobs, such as adc_dc_avdd_high, in place of the whole set.
review: netlists cosim layout extracted
	tclsh scripts/crossings.tcl $(if $(REVIEW_JOBS),$(REVIEW_JOBS),review)

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# The drawn cells' own runs are short, so they go one after another beside the long one and
# print after it. The long one takes all eight cores, since it has them to itself once they are done.
check: netlists cosim layout extracted test
	{ failed=0; for cell in bitblock $(DRAWN); do \
	    signoff run signoff/$$cell.toml -j 1 >build/$$cell.signoff.log 2>&1 || failed=1; \
	done; exit $$failed; } & cells=$$!; \
	signoff run $(CONFIG) -j 8; status=$$?; \
	wait $$cells; cells_status=$$?; \
	for cell in bitblock $(DRAWN); do cat build/$$cell.signoff.log; done; \
	$(MAKE) --no-print-directory pending; \
	test $$status = 0 -a $$cells_status = 0

clean:
	rm -rf build
