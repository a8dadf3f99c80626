MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= /opt/eda/bin/python3
SIZES = 2 3 15 16
ARRAYS = $(foreach r,$(SIZES),$(foreach c,$(SIZES),array_$(r)x$(c))) array_4x4 array_8x8 array_4x4_cascode
GDS = $(ARRAYS:%=build/gds/%.gds)
SOURCES = $(wildcard tcl/wastile/*.tcl) tcl/build.tcl $(wildcard cells/*.spice)

.PHONY: all test check-rings check-order review signoff clean

all: $(GDS)

build/mag/wastile_unit.mag: $(SOURCES)
	@mkdir -p build/mag
	WASTILE_LEAVES=build $(MAGIC) tcl/build.tcl > build/leaves.log 2>&1 || (tail -20 build/leaves.log; false)

build/gds/array_%_cascode.gds: build/mag/wastile_unit.mag
	@mkdir -p build/log
	WASTILE_ARRAY="-rows $(word 1,$(subst x, ,$*)) -cols $(word 2,$(subst x, ,$*)) -variant unit_cascode -name array_$*_cascode" \
		$(MAGIC) tcl/build.tcl > build/log/array_$*_cascode.log 2>&1 || (tail -20 build/log/array_$*_cascode.log; false)

build/gds/array_%.gds: build/mag/wastile_unit.mag
	@mkdir -p build/log
	WASTILE_ARRAY="-rows $(word 1,$(subst x, ,$*)) -cols $(word 2,$(subst x, ,$*)) -name array_$*" \
		$(MAGIC) tcl/build.tcl > build/log/array_$*.log 2>&1 || (tail -20 build/log/array_$*.log; false)

test:
	bash tests/run.sh

check-rings: $(GDS)
	$(PYTHON_EXE) python/wastile/rings.py $(GDS)

check-order: $(GDS)
	$(PYTHON_EXE) python/wastile/switch_order.py $(foreach a,$(ARRAYS),build/gds/$(a).gds build/map/$(a).map)

# cases of the design review that run on their own decks
review:
	@mkdir -p build/review
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/review/iref_polarity.sp > build/review/iref_polarity.sp
	ngspice -b build/review/iref_polarity.sp 2>&1 | grep ' = '

signoff: $(GDS)
	signoff run signoff/array.toml

clean:
	rm -rf build
