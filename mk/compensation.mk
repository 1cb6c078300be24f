SIGNOFF ?= signoff
PYTHON ?= python3
CHAR_DIR ?= build/char
VARIANT_DIR := build/variants
SIM_JOBS ?= 3

# no load beside the specification's cases: 24 loop-gain runs a variant.
# iref_scale is pinned so that the rows with iref 20% off share the same runs
LOOP_CASES := --at iload=0,1e-4,1e-3,2e-2 --at cload=0,1e-10 --at iref_scale=1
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

# a variant is a copy of the sources, so the product's files are never switched;
# it changes the schematic, so it runs against the product's schematic record
define variant_copy
	rm -rf $(1)
	mkdir -p $(1)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(1)
endef

$(CHAR_DIR)/no_feedforward.txt: char/no_feedforward.patch circuits/*.spice benches/loopgain.sp
	$(call variant_copy,$(VARIANT_DIR)/no_feedforward)
	mkdir -p $(@D)
	cd $(VARIANT_DIR)/no_feedforward && patch -p1 --no-backup-if-mismatch < char/no_feedforward.patch
	$(call loop_record,$(VARIANT_DIR)/no_feedforward,no_feedforward,--schematic)

# fixed nulling resistor: the loop and the no-load bench for each value, beside the product's
# Mz on its schematic and extracted. The whole sweep is 11 variants of 30 runs;
# FIXED_RZ_VALUES (ohms) and FIXED_RZ_CORNERS narrow it
FIXED_RZ_VALUES ?= $(shell $(PYTHON) char/fixed_rz.py values)
FIXED_RZ_CORNERS ?= typ,slow,fast
COMMA := ,
FIXED_RZ_DIR := $(CHAR_DIR)/fixed_rz/$(subst $(COMMA),-,$(FIXED_RZ_CORNERS))
FIXED_RZ_NAMES = Mz-extracted Mz-schematic $(FIXED_RZ_VALUES)
FIXED_RZ_INPUTS := char/fixed_rz.py signoff/gaynor.toml signoff/gaynor.limits.toml benches/measure.py \
	$(wildcard circuits/*.spice benches/*.inc) benches/loopgain.sp benches/noload.sp
NO_LOAD_CASES := --at cload=0,1e-10

# a missed row makes signoff sim exit non-zero, and a miss is a result here;
# a run that gave no figure is not, so the record fails on it
define fixed_rz_record
	@mkdir -p $(@D)
	cd $(1) && $(SIGNOFF) sim signoff/gaynor.toml $(2) --corner $(FIXED_RZ_CORNERS) $(3) --samples 0 -j $(SIM_JOBS) \
		--out $(abspath $(VARIANT_DIR))/fixed_rz_runs/$(4) > $(abspath $@).part 2>&1 || true
	@grep -q '^row ' $@.part && ! grep -q 'not measured' $@.part \
		|| { cat $@.part >&2; echo "$(4): a run gave no figure" >&2; exit 1; }
	mv $@.part $@
endef

$(CHAR_DIR)/fixed_rz.txt: $(foreach name,$(FIXED_RZ_NAMES),$(FIXED_RZ_DIR)/$(name)/loopgain.txt $(FIXED_RZ_DIR)/$(name)/noload.txt)
	$(PYTHON) char/fixed_rz.py table --corners $(FIXED_RZ_CORNERS) $@ \
		$(foreach name,$(FIXED_RZ_NAMES),$(name)=$(FIXED_RZ_DIR)/$(name))

# Mz's loop gain is the record of make loop-margins, which runs the same cases at every corner
$(FIXED_RZ_DIR)/Mz-extracted/loopgain.txt: $(CHAR_DIR)/loop_margins.txt
	@mkdir -p $(@D)
	cp $< $@

$(FIXED_RZ_DIR)/Mz-extracted/noload.txt: $(FIXED_RZ_INPUTS) build/gds/core.gds
	$(call fixed_rz_record,.,noload,$(NO_LOAD_CASES),Mz-extracted/noload)

$(FIXED_RZ_DIR)/Mz-schematic/loopgain.txt: $(CHAR_DIR)/loop_margins_schematic.txt
	@mkdir -p $(@D)
	cp $< $@

$(FIXED_RZ_DIR)/Mz-schematic/noload.txt: $(FIXED_RZ_INPUTS)
	$(call fixed_rz_record,.,noload,$(NO_LOAD_CASES) --schematic,Mz-schematic/noload)

# the stamp is written only once the resistor is in, so a failed edit is never simulated
.PRECIOUS: $(VARIANT_DIR)/fixed_rz_%.made
$(VARIANT_DIR)/fixed_rz_%.made: $(FIXED_RZ_INPUTS)
	rm -f $@
	$(call variant_copy,$(VARIANT_DIR)/fixed_rz_$*)
	$(PYTHON) char/fixed_rz.py variant $(VARIANT_DIR)/fixed_rz_$*/circuits/miller.spice $*
	touch $@

$(FIXED_RZ_DIR)/%/loopgain.txt: $(VARIANT_DIR)/fixed_rz_%.made
	$(call fixed_rz_record,$(VARIANT_DIR)/fixed_rz_$*,loopgain,$(LOOP_CASES) --schematic,$*/loopgain)

$(FIXED_RZ_DIR)/%/noload.txt: $(VARIANT_DIR)/fixed_rz_%.made
	$(call fixed_rz_record,$(VARIANT_DIR)/fixed_rz_$*,noload,$(NO_LOAD_CASES) --schematic,$*/noload)
