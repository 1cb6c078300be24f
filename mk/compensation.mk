SIGNOFF ?= signoff
CHAR_DIR ?= build/char
VARIANT_DIR := build/variants
SIM_JOBS ?= 3

# no load beside the specification's cases: 24 loop-gain runs a variant
LOOP_CASES := --at iload=0,1e-4,1e-3,2e-2 --at cload=0,1e-10
LOOP_RUNS := 24

.PHONY: loop-margins fixed-rz no-feedforward

loop-margins: $(CHAR_DIR)/loop_margins.txt $(CHAR_DIR)/loop_margins_schematic.txt

fixed-rz: $(CHAR_DIR)/fixed_rz.txt

no-feedforward: $(CHAR_DIR)/no_feedforward.txt

# signoff sim exits non-zero when a case misses the phase-margin row, which no load and the
# variants may do, so the record is kept and judged by its count of margins instead
define loop_record
	cd $(1) && $(SIGNOFF) sim signoff/gaynor.toml loopgain --corner typ,slow,fast $(LOOP_CASES) $(3) --samples 0 \
		-j $(SIM_JOBS) --out $(abspath $(VARIANT_DIR))/$(2).runs > $(abspath $(CHAR_DIR))/$(2).txt.part 2>&1 || true
	test "$$(grep -c ' pm_deg=' $(CHAR_DIR)/$(2).txt.part)" = $(LOOP_RUNS) \
		|| { cat $(CHAR_DIR)/$(2).txt.part >&2; echo "$(2): not every loop-gain run gave a margin" >&2; exit 1; }
	mv $(CHAR_DIR)/$(2).txt.part $(CHAR_DIR)/$(2).txt
endef

$(CHAR_DIR)/loop_margins.txt: circuits/*.spice benches/loopgain.sp build/gds/core.gds
	mkdir -p $(@D) $(VARIANT_DIR)
	$(call loop_record,.,loop_margins)

$(CHAR_DIR)/loop_margins_schematic.txt: circuits/*.spice benches/loopgain.sp
	mkdir -p $(@D) $(VARIANT_DIR)
	$(call loop_record,.,loop_margins_schematic,--schematic)

# a variant is a patched copy of the sources, so the product's files are never switched;
# it patches the schematic, so it runs against the product's schematic record
$(CHAR_DIR)/%.txt: char/%.patch circuits/*.spice benches/loopgain.sp
	rm -rf $(VARIANT_DIR)/$*
	mkdir -p $(VARIANT_DIR)/$* $(@D)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(VARIANT_DIR)/$*
	cd $(VARIANT_DIR)/$* && patch -p1 --no-backup-if-mismatch < char/$*.patch
	$(call loop_record,$(VARIANT_DIR)/$*,$*,--schematic)
