SIGNOFF ?= signoff
CHAR_DIR ?= build/char
NO_IREF_CORNERS := typ slow fast
NO_IREF_FIGURES := vout_final_v vout_ripple_mv supply_ua ground_ua
NO_IREF_INPUTS := benches/no_iref.sp benches/controls.inc char/no_iref.toml \
	signoff/gaynor.toml signoff/gaynor.limits.toml $(wildcard circuits/*.spice)

.PHONY: no-iref

no-iref: $(foreach corner,$(NO_IREF_CORNERS),$(CHAR_DIR)/no_iref_$(corner).txt)

# every corner gets its own run folder, because signoff sim empties its folder first and
# parallel make would otherwise clear one corner's run under another.
# a failed run leaves only the .part file, so the next make runs it again
$(CHAR_DIR)/no_iref_%.txt: $(NO_IREF_INPUTS)
	@mkdir -p $(@D)
	$(SIGNOFF) sim char/no_iref.toml no_iref --corner $* -j 1 --out $(CHAR_DIR)/no_iref/$* > $@.part 2>&1 \
		|| { cat $@.part >&2; exit 1; }
	@for figure in $(NO_IREF_FIGURES); do \
		grep -q "[ ,]$$figure=" $@.part || { echo "no_iref $*: $$figure missing" >&2; exit 1; }; \
	done
	mv $@.part $@
	@cat $@
