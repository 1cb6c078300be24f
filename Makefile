SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typical test unit signoff divider clean line-fast-edges

all: typical

include mk/rtl.mk mk/pass.mk mk/window_sinks.mk mk/checks.mk mk/compensation.mk mk/crossings.mk mk/layout.mk mk/flow.mk mk/model.mk mk/seq_bench.mk

# the whole circuit with its sequencer at the typical corner, on the extracted core
typical: rtl layout
	$(SIGNOFF) sim signoff/gaynor.toml system --corner typ

test: rtl layout unit cosim-smoke signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl layout
	@status=0; for configuration in $(CONFIGURATIONS); do \
		$(SIGNOFF) run $$configuration || status=1; \
	done; \
	echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

divider:
	$(PYTHON) circuits/divider.py

clean:
	rm -rf build

# the line step with 100 ns input edges, outside the rows
line-fast-edges:
	@mkdir -p build/char
	$(SIGNOFF) sim char/linestep.toml linestep_fast_edges --corner typ --at iload=1e-4,2e-2 --at edge=100n > build/char/linestep_fast_edges.txt
	$(SIGNOFF) sim char/linestep.toml linestep_fast_edges --corner fast --at iload=1e-4,2e-2 --at edge=100n >> build/char/linestep_fast_edges.txt
	cat build/char/linestep_fast_edges.txt
