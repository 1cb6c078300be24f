PYTHON ?= python3
LAYOUT_SCRIPTS := $(filter-out layout/snapshot.py,$(wildcard layout/*.py))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layout layout-png

layout: $(LAYOUTS)

layout-png: doc/core_layout.png

# every block script may borrow the drawing helpers of core.py
build/gds/%.gds: layout/%.py layout/core.py
	$(PYTHON) layout/$*.py --output $@

doc/core_layout.png: build/gds/core.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py --width 960 --height 480 $< $@

# the large arrays are simulated with their parallel fingers merged, which keeps every wire capacitance
MERGED := build/merged/pass.spice

layout: $(MERGED)

build/merged/%.spice: build/gds/%.gds extract/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* -D netlist= --out build/signoff/extract-$* --to build/magic
	@mkdir -p $(@D)
	$(PYTHON) extract/merge_fingers.py build/magic/$*.spice $@
