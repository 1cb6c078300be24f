SIGNOFF ?= signoff
CHAR_DIR ?= build/char
CHAR_CORNERS := typ slow fast

.PHONY: sink-currents sink-leakage window-response

SINK_CROSSINGS := hot_low cold_high fast_wcs slow_bcs

sink-currents: $(foreach corner,$(CHAR_CORNERS) $(SINK_CROSSINGS),$(CHAR_DIR)/sinks_$(corner).txt)

# disabled sinks at the hot corners, with the test references on and off
sink-leakage: $(foreach corner,fast hot_low fast_wcs,$(CHAR_DIR)/sink_leakage_$(corner).txt)

window-response: $(foreach corner,$(CHAR_CORNERS),$(CHAR_DIR)/window_$(corner).txt)

# vout 0.8 to 1.0 V is the range the sinks must hold over
$(CHAR_DIR)/sinks_%.txt: circuits/sinks.spice benches/sinks_time.sp char/sinks.toml char/crossing_corners.toml
	@mkdir -p $(@D)
	$(SIGNOFF) sim char/sinks.toml sinks_time --corner $* --at vload=0.8,0.9,1.0 --out $(CHAR_DIR)/sinks/$* > $@.part
	mv $@.part $@

$(CHAR_DIR)/sink_leakage_%.txt: circuits/sinks.spice benches/sinks_leak.sp char/sinks.toml char/crossing_corners.toml
	@mkdir -p $(@D)
	$(SIGNOFF) sim char/sinks.toml sinks_leak --corner $* --at vload=0.9,1.0 --at refon=0,1 --out $(CHAR_DIR)/sink_leakage/$* > $@.part
	mv $@.part $@

$(CHAR_DIR)/window_%.txt: circuits/window.spice benches/window_response.sp char/window.toml
	@mkdir -p $(@D)
	$(SIGNOFF) sim char/window.toml window_response --corner $* --out $(CHAR_DIR)/window/$* > $@.part
	mv $@.part $@
