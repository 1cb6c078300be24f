PYTHON ?= python3
CORE_GDS := build/gds/core.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

layout-png: doc/core_layout.png

$(CORE_GDS): layout/core.py
	$(PYTHON) layout/core.py --output $@

doc/core_layout.png: $(CORE_GDS) layout/snapshot.py
	$(PYTHON) layout/snapshot.py --width 960 --height 480 $< $@
