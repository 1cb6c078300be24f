MODEL_CORNERS := typ slow fast

.PHONY: model-parameters model-records start-up startup-ramps plots

# the model bench at each corner; its run folders keep the extracted parameters
model-parameters:
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/gaynor.toml model --corner $$corner --out build/model/$$corner \
			> build/model.$$corner.txt 2>&1 & \
	done; wait; cat build/model.*.txt

# phase margin against load, supply rejection and other load-step edges, on the model
model-records:
	$(PYTHON) model/records.py

# the start-up bench at each corner, for the datasheet's curve
start-up:
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/gaynor.toml startup --corner $$corner --out build/startup/$$corner \
			> build/startup.$$corner.txt 2>&1 & \
	done; wait; cat build/startup.*.txt

# start-up peak and settling against the vin ramp, 50 ns to 300 us, at each corner. A missed
# row is a result here (settling is timed from the start of the ramp), a run without figures is not
STARTUP_RAMPS := 5e-8,1e-7,3e-7,1e-6,2e-6,3e-6,5e-6,7e-6,1e-5,1.4e-5,2e-5,3e-5,5e-5,1e-4,3e-4
STARTUP_RAMP_RUNS := 45

startup-ramps: layout
	@mkdir -p build/char
	$(SIGNOFF) sim signoff/gaynor.toml startup --corner typ,slow,fast --at ramp=$(STARTUP_RAMPS) --at cload=0 \
		-j $(SIM_JOBS) --out build/char/startup_ramps > build/char/startup_ramps.txt.part 2>&1 || true
	@test "$$(grep -c ' peak_v=' build/char/startup_ramps.txt.part)" = $(STARTUP_RAMP_RUNS) \
		|| { cat build/char/startup_ramps.txt.part >&2; echo "startup-ramps: not every run gave a peak" >&2; exit 1; }
	mv build/char/startup_ramps.txt.part build/char/startup_ramps.txt
	@grep ' peak_v=' build/char/startup_ramps.txt

# datasheet curves from the records, the model bench at typ and the start-up runs
plots:
	$(PYTHON) doc/plots.py
