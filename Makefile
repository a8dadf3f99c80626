MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
SIZES = 2 3 15 16
ARRAYS = $(foreach r,$(SIZES),$(foreach c,$(SIZES),array_$(r)x$(c))) array_4x4 array_8x8 array_4x4_cascode
GDS = $(ARRAYS:%=build/gds/%.gds)
STRIP_LEAVES = wastile_clock_buffer wastile_flop wastile_latch wastile_cell_logic wastile_decoder wastile_delay
STRIP_GDS = $(STRIP_LEAVES:%=build/gds/%.gds) build/gds/dac8_strip.gds
BIAS_GDS = build/gds/wastile_stack_tile.gds build/gds/dac8_bias.gds build/gds/bias_check.gds
DAC8_GDS = build/gds/dac8.gds
SOURCES = $(wildcard tcl/wastile/*.tcl) tcl/build.tcl $(wildcard cells/*.spice)

# a layout whose build failed half way must not look newer than its sources
.DELETE_ON_ERROR:

.PHONY: all test check-rings check-order review dac8-study order-study gradient-study sizing signoff strip-figures characterise-strip strip-step-study strip-power strip-attempts bias-figures bias-study bias-variants bias-loop device-figures clean

all: $(GDS) $(STRIP_GDS) $(BIAS_GDS) $(DAC8_GDS)

build/mag/wastile_unit.mag: $(SOURCES)
	@mkdir -p build/mag
	WASTILE_LEAVES=build $(MAGIC) tcl/build.tcl > build/leaves.log 2>&1 || (tail -20 build/leaves.log; false)

build/gds/array_%_cascode.gds build/map/array_%_cascode.map: build/mag/wastile_unit.mag
	@mkdir -p build/log
	WASTILE_ARRAY="-rows $(word 1,$(subst x, ,$*)) -cols $(word 2,$(subst x, ,$*)) -variant unit_cascode -name array_$*_cascode" \
		$(MAGIC) tcl/build.tcl > build/log/array_$*_cascode.log 2>&1 || (tail -20 build/log/array_$*_cascode.log; false)

build/gds/array_%.gds build/map/array_%.map: build/mag/wastile_unit.mag
	@mkdir -p build/log
	WASTILE_ARRAY="-rows $(word 1,$(subst x, ,$*)) -cols $(word 2,$(subst x, ,$*)) -name array_$*" \
		$(MAGIC) tcl/build.tcl > build/log/array_$*.log 2>&1 || (tail -20 build/log/array_$*.log; false)

# the strip and its leaves come from one Magic run
$(STRIP_GDS) build/spice/dac8_strip.spice &: $(SOURCES)
	@mkdir -p build/log
	WASTILE_STRIP="-name dac8_strip" $(MAGIC) tcl/build.tcl > build/log/dac8_strip.log 2>&1 || (tail -20 build/log/dac8_strip.log; false)

# the bias block, the stack tile and the test structure come from one Magic run
$(BIAS_GDS) build/spice/dac8_bias.spice build/spice/bias_check.spice &: $(SOURCES)
	@mkdir -p build/log
	WASTILE_BIAS="-name bias_check" $(MAGIC) tcl/build.tcl > build/log/bias_check.log 2>&1 || (tail -20 build/log/bias_check.log; false)

# The converter draws the strip and the bias block again in its own run, so it waits for their runs,
# which write the same cells.
$(DAC8_GDS) build/spice/dac8.spice build/map/dac8.map build/map/dac8.stacks &: $(SOURCES) $(STRIP_GDS) $(BIAS_GDS)
	@mkdir -p build/log
	WASTILE_DAC8="-name dac8" $(MAGIC) tcl/build.tcl > build/log/dac8.log 2>&1 || (tail -20 build/log/dac8.log; false)

test:
	bash tests/run.sh

# second methods of the step bench at tt, 27 C, 1.2 V: full scale against the hand sum and the bias
# structure, settle_ns against the latch crossing plus the output time constant
# (about an hour: the step decks also run once on the whole extraction)
DAC8_STUDY_RUN = build/dac8-study/step/spec/step/tt_temp_27.0_vdd_1.2
dac8-study: $(DAC8_GDS) $(BIAS_GDS)
	signoff sim signoff/dac8.toml step --corner tt --at vdd=1.2 --at temp=27 --out build/dac8-study/step
	signoff sim signoff/bias.toml currents --corner tt --at vdd=1.2 --at temp=27 --out build/dac8-study/bias
	rm -rf build/dac8-study/whole && mkdir -p build/dac8-study/whole
	SIGNOFF_DIR=build/dac8-study/whole SIGNOFF_HEADER=$(DAC8_STUDY_RUN)/header.spice \
		SIGNOFF_NETLIST=$(DAC8_STUDY_RUN)/cells.spice SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 \
		$(PYTHON_EXE) python/wastile/dac8_step.py --whole > build/dac8-study/figures_whole.txt
	$(PYTHON_EXE) python/wastile/dac8_study.py --step build/dac8-study/step --bias build/dac8-study/bias \
		--whole build/dac8-study/figures_whole.txt --doc doc/dac8_methods.md

# plan view of the converter for its design note
doc/dac8_layout.png: $(DAC8_GDS) python/wastile/layout_picture.py python/wastile/gds.py
	$(PYTHON_EXE) python/wastile/layout_picture.py --gds $(DAC8_GDS) --cell dac8 --png $@ --title "dac8" \
		--label dac8_array="source array" --label dac8_bias="bias block" --label dac8_strip="strip"

check-rings: $(GDS) $(DAC8_GDS)
	$(PYTHON_EXE) python/wastile/rings.py $(GDS) $(DAC8_GDS)

# both checks run, and the target fails when either does
check-order: $(GDS) $(DAC8_GDS)
	status=0; \
	$(PYTHON_EXE) python/wastile/switch_order.py $(foreach a,$(ARRAYS),build/gds/$(a).gds build/map/$(a).map) || status=1; \
	$(PYTHON_EXE) python/wastile/dac8_order.py $(DAC8_GDS) build/map/dac8.map build/map/dac8.stacks || status=1; \
	exit $$status

# cases of the design review that run on their own decks
review:
	@mkdir -p build/review
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/review/iref_polarity.sp > build/review/iref_polarity.sp
	ngspice -b build/review/iref_polarity.sp 2>&1 | grep ' = '

order-study:
	{ echo '# Switching order under linear gradients'; echo; \
	  echo 'Generated by `make order-study` (tclsh tcl/order_study.tcl) at commit $(shell git rev-parse --short HEAD).'; \
	  echo 'Each cell gives the worst endpoint INL of the centroid order over that of the raster order, in tile steps,'; \
	  echo 'for a tile error of one step per row, per column, or both.'; echo; \
	  tclsh tcl/order_study.tcl; } > doc/order_study.md

# second methods of the gradient bench at tt, 1.2 V, 27 C: closed form, pin-driven sweep, simulator mode
GRADIENT_POINT = build/gradient-study/sim/spec/gradient/tt_temp_27.0_vdd_1.2
gradient-study: build/gds/array_16x16.gds
	signoff sim signoff/array.toml gradient --corner tt --at vdd=1.2 --at temp=27 --out build/gradient-study/sim
	$(PYTHON_EXE) python/wastile/gradient_study.py --point $(GRADIENT_POINT) \
		--gds build/gds/array_16x16.gds --map build/map/array_16x16.map --folder build/gradient-study/run \
		--doc doc/gradient.md --record tests/cases/gradient_tt.csv

# A_VT, unit and copy-unit sizing, the article's examples, stacks and replicas at every corner
sizing:
	$(PYTHON_EXE) python/wastile/sizing_study.py --folder build/sizing --doc doc/sizing.md --unit cells/wastile_unit.spice

# every figure of the strip's timing bench at the 20 points, rows or not
strip-figures: $(STRIP_GDS)
	signoff sim signoff/strip.toml timing --at vdd=1.08,1.32 --at temp=-40,125 --out build/strip-figures

# setup, hold and least CLK high time at tt, ss and ff on the extracted strip, the hold margin, the CLK
# pin's capacitance and a hand estimate of clk_to_switch
characterise-strip: build/gds/dac8_strip.gds
	signoff extract signoff/strip.toml dac8_strip
	$(PYTHON_EXE) python/wastile/strip_characterise.py --folder build/characterise-strip --doc doc/strip_timing.md

# the timing bench at the 10 ps and the chosen largest step, and the truth bench before and after its
# operating-point settings, at tt on the extracted strip
strip-step-study: build/gds/dac8_strip.gds
	signoff extract signoff/strip.toml dac8_strip
	$(PYTHON_EXE) python/wastile/strip_step_study.py --folder build/strip-step-study --doc doc/strip_step.md

# idd of the extracted strip at fs, 1.32 V, 125 C split into leakage, clock and data switching, with a
# hand estimate of the clock lines
strip-power: build/gds/dac8_strip.gds
	signoff extract signoff/strip.toml dac8_strip
	$(PYTHON_EXE) python/wastile/strip_power.py --folder build/strip-power --doc doc/strip_power.md

# idd of a schematic strip with the extracted wiring of its top-level nets, split by leaf group, as drawn
# and with each patch of benches/strip_attempts
strip-attempts: build/gds/dac8_strip.gds
	signoff extract signoff/strip.toml dac8_strip
	$(PYTHON_EXE) python/wastile/strip_groups.py --top build/spice/dac8_strip.spice \
		--extracted build/extracted/dac8_strip.spice --point ss,1.08,-40 --point fs,1.32,125 \
		$(foreach patch,$(sort $(wildcard benches/strip_attempts/*.patch)),--patch $(patch)) \
		--folder build/strip-attempts --doc doc/strip_attempts.md --jobs 2

# every figure of the bias bench at the 20 points, rows or not, and the table of doc/bias_currents.md
bias-figures: $(BIAS_GDS)
	signoff sim signoff/bias.toml currents --at vdd=1.08,1.32 --at temp=-40,125 --out build/bias-figures
	$(PYTHON_EXE) python/wastile/bias_report.py --folder build/bias-figures --doc doc/bias_currents.md

# second method of the bias bench: extracted against schematic currents at tt, 27 C, 1.2 V
bias-study: $(BIAS_GDS)
	signoff sim signoff/bias.toml currents --corner tt --at vdd=1.2 --at temp=27 --out build/bias-study/extracted
	signoff sim signoff/bias.toml currents --corner tt --at vdd=1.2 --at temp=27 --schematic --out build/bias-study/schematic
	$(PYTHON_EXE) python/wastile/bias_study.py --extracted build/bias-study/extracted --schematic build/bias-study/schematic

# mirror variants on schematic decks at the 20 points, and the drawn one against the extracted run
bias-variants: bias-study
	$(PYTHON_EXE) python/wastile/bias_variants.py --folder build/bias-variants \
		--extracted build/bias-study/extracted --doc doc/bias_variants.md

# loop gain of the bias mirror's amplifier on schematic decks at the 20 points
bias-loop:
	$(PYTHON_EXE) python/wastile/bias_loop.py --folder build/bias-loop --doc doc/bias_loop.md

# on- and off-current per micron, gate capacitance and the steering switch's gate charge, on the decks of
# benches/device_figures
device-figures:
	$(PYTHON_EXE) python/wastile/device_figures.py --folder build/device-figures --doc doc/device_figures.md --jobs 2

signoff: $(GDS) $(STRIP_GDS) $(BIAS_GDS) $(DAC8_GDS)
	signoff run signoff/array.toml
	signoff run signoff/strip.toml
	signoff run signoff/bias.toml
	signoff run signoff/dac8.toml

clean:
	rm -rf build
