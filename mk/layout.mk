PYTHON ?= python3
LAYOUT_SCRIPTS := $(filter-out layout/drawing.py layout/snapshot.py,$(wildcard layout/*.py))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))

# every drawn cell is simulated with its parallel fingers folded into m, which keeps each finger's
# model, and with metal that only capacitance touches folded into series capacitance
MERGED := $(foreach cell,core pass divider window sinks ldo,build/merged/$(cell).spice)
LDO_PORTS := vin gnd vout vref iref test bleed en1 en4 en15 check uv ov

.PHONY: layout layout-png

layout: $(LAYOUTS) $(MERGED) build/lef/ldo.lef

layout-png: doc/core_layout.png doc/regulator_layout.png

# every block script draws with the helpers of drawing.py
build/gds/%.gds: layout/%.py layout/drawing.py
	$(PYTHON) layout/$*.py --output $@

# the assembly reads the leaves' gds, and draws the core's blocks again for md's centre
build/gds/regulator.gds: $(filter-out build/gds/regulator.gds,$(LAYOUTS)) layout/core.py

# magic's extraction of a cell by its configuration, then folded: $(call fold,configuration,cell,variables)
define fold
	$(SIGNOFF) extract signoff/$(1).toml $(2) $(3) --out build/signoff/extract-$(2) --to build/magic
	@mkdir -p $(@D)
	$(PYTHON) extract/merge_fingers.py build/magic/$(2).spice $@
endef

build/merged/%.spice: build/gds/%.gds extract/merge_fingers.py
	$(call fold,$*,$*,-D netlist=)

build/merged/divider.spice: build/gds/divider.gds extract/merge_fingers.py
	$(call fold,divider,divider,-D parasitics=c)

build/merged/ldo.spice: build/gds/regulator.gds extract/merge_fingers.py
	$(call fold,regulator,ldo,-D netlist=)

build/lef/ldo.lef: build/gds/regulator.gds extract/lef.py
	@mkdir -p $(@D)
	$(PYTHON) extract/lef.py $< $@ --ports "$(LDO_PORTS)"

doc/core_layout.png: build/gds/core.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py --width 960 --height 480 $< $@

doc/regulator_layout.png: build/gds/regulator.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py --width 900 --height 700 $< $@

# the rows that the drawing moves, on the schematics, for comparison with signoff's extracted run;
# a row missed on the schematics is recorded like any other, and only a run without figures fails
DRAWING_COST_BENCHES := loopgain loadreg loadstep

.PHONY: drawing-cost

drawing-cost: rtl
	@mkdir -p build/char/schematic
	@status=0; for bench in $(DRAWING_COST_BENCHES); do for corner in typ slow fast; do \
		record=build/char/schematic/$${bench}_$$corner.txt; \
		$(SIGNOFF) sim signoff/gaynor.toml $$bench --schematic --corner $$corner --samples 0 -j 2 \
			--out build/char/schematic/$${bench}_$$corner > $$record 2>&1; \
		grep '^row' $$record || { echo "$$bench $$corner: no row figure, see $$record" >&2; status=1; }; \
		! grep -Eq 'no value|ERROR' $$record || { echo "$$bench $$corner: a run gave no value, see $$record" >&2; status=1; }; \
	done; done; exit $$status
