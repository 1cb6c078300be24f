MODEL_CORNERS := typ slow fast

.PHONY: model-parameters model-records start-up plots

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

# datasheet curves from the records, the model bench at typ and the start-up runs
plots:
	$(PYTHON) doc/plots.py
