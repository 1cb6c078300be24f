PASS_RECORD := build/char/pass.txt
PASS_RUNS := build/char/pass
PASS_DRIVE_FIGURES := drive_ma gate_sink_na replica_ratio_100ua replica_ratio_1ma replica_ratio_20ma cgate_100ua_pf cgate_20ma_pf
PASS_LEAK_FIGURES := leak_ua leak_vsg0_ua nobias_gate_drop_mv nobias_vout_v gate_sink_na replica_ratio_100ua replica_ratio_1ma replica_ratio_20ma cgate_100ua_pf cgate_20ma_pf

.PHONY: pass-corners

# both runs are recorded before any figure is checked, so a failed run still leaves its record
pass-corners:
	@mkdir -p $(PASS_RUNS)
	@status=0; \
	signoff sim char/pass.toml pass_drive --corner slow -j 1 --out $(PASS_RUNS)/drive > $(PASS_RECORD) 2>&1 || status=1; \
	signoff sim char/pass.toml pass_leak --corner fast -j 1 --out $(PASS_RUNS)/leak >> $(PASS_RECORD) 2>&1 || status=1; \
	for run in "drive pass_drive slow" "leak pass_leak fast"; do \
	  set -- $$run; \
	  log=$(PASS_RUNS)/$$1/spec/$$2/$$3/run.log; \
	  [ -f $$log ] && sed -n -E "s/^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$$/$$2 $$3 \1 = \2/p" $$log >> $(PASS_RECORD); \
	done; \
	for figure in $(PASS_DRIVE_FIGURES); do \
	  grep -Eq "^pass_drive slow $$figure = " $(PASS_RECORD) || { echo "pass_drive slow: $$figure missing" >&2; status=1; }; \
	done; \
	for figure in $(PASS_LEAK_FIGURES); do \
	  grep -Eq "^pass_leak fast $$figure = " $(PASS_RECORD) || { echo "pass_leak fast: $$figure missing" >&2; status=1; }; \
	done; \
	exit $$status
