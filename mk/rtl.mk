VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
RTL_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: rtl cosim-smoke

rtl: build/rtl/sequencer_cosim.so

# vlnggen names its output after the first argument that ends in .v, so the
# wrapper is handed over through a link of that name. It exits 0 even when
# Verilator or the compiler fails, so the library is removed first and tested.
build/rtl/sequencer_cosim.so: $(RTL_SOURCES) mk/rtl.mk
	rm -rf build/rtl/sequencer_cosim_obj_dir $@
	mkdir -p build/rtl
	ln -sfn ../../rtl/sequencer_cosim.sv build/rtl/sequencer_cosim.v
	cd build/rtl && ngspice -b $(VLNGGEN) -- -Wall --top-module sequencer_cosim \
		sequencer_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

COSIM_CORNERS ?= typ slow fast
COSIM_EXPECTED := test_done=1, test_pass=1, fail_step=0, glitch_test_done=1, glitch_test_pass=0, glitch_fail_step=3

# signoff sim prints the figures without judging them, so they are compared here
cosim-smoke: rtl
	@for corner in $(COSIM_CORNERS); do \
		signoff sim char/sequencer.toml cosim_smoke --corner $$corner | tee build/rtl/cosim_smoke.$$corner.txt; \
		grep -qF "cosim_smoke $$corner: $(COSIM_EXPECTED)" build/rtl/cosim_smoke.$$corner.txt \
			|| { echo "cosim-smoke: unexpected figures at $$corner"; exit 1; }; \
	done
