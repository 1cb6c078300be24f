SIGNOFF ?= signoff
CHAR_DIR ?= build/char
SIM_JOBS ?= 3
CROSSINGS := hot_low,cold_high,fast_wcs,slow_bcs
CROSSING_RECORDS := loop_light loop_heavy dc transient system

.PHONY: crossings

crossings: $(foreach record,$(CROSSING_RECORDS),$(CHAR_DIR)/crossings_$(record).txt)

# a missed row makes signoff sim exit non-zero, and a miss is a result to record here;
# a run that gave no value is not, so the record fails on it
define crossing_record
	@mkdir -p $(@D)
	$(SIGNOFF) sim char/crossings.toml $(1) --corner $(CROSSINGS) $(2) --samples 0 -j $(SIM_JOBS) \
		--out build/variants/crossings_$(3) > $@.part 2>&1 || true
	@grep -q '^row ' $@.part || { cat $@.part >&2; echo "crossings $(3): no row was judged" >&2; exit 1; }
	@! grep -q 'not measured' $@.part || { grep 'not measured' $@.part >&2; exit 1; }
	mv $@.part $@
endef

CROSSING_INPUTS := char/crossings.toml signoff/gaynor.toml $(wildcard circuits/*.spice benches/*.sp)

$(CHAR_DIR)/crossings_loop_light.txt: $(CROSSING_INPUTS)
	$(call crossing_record,loopgain,--at iload=1e-4 --at cload=1e-10,loop_light)

$(CHAR_DIR)/crossings_loop_heavy.txt: $(CROSSING_INPUTS)
	$(call crossing_record,loopgain,--at iload=2e-2 --at cload=0,loop_heavy)

$(CHAR_DIR)/crossings_dc.txt: $(CROSSING_INPUTS)
	$(call crossing_record,dropout noload,,dc)

$(CHAR_DIR)/crossings_transient.txt: $(CROSSING_INPUTS)
	$(call crossing_record,loadstep startup,,transient)

$(CHAR_DIR)/crossings_system.txt: $(CROSSING_INPUTS) build/rtl/sequencer_cosim.so build/gds/core.gds
	$(call crossing_record,system,,system)
