#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$(realpath -m "$SIGNOFF_DIR/seq_flow")
else
    work=$root/build/flow
fi
variant=base
results=$work/results/ihp-sg13g2/sequencer/$variant
logs=$work/logs/ihp-sg13g2/sequencer/$variant

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# clean work folder
rm -rf "$work"
mkdir -p "$work/home"

# KLayout and the GUI image dump write under HOME, which CI leaves empty
export HOME=$work/home

# flow
start=$SECONDS
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT="$variant" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "seq_flow: flow took $((SECONDS - start)) s" >&2

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [[ -s "$file" ]] || fail "missing $file"
done

# sign-off timing
cat > "$work/timing.tcl" <<'TCL'
set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $library/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3
  report_checks -corner $corner -path_delay min -group_path_count 3
}

# floor to 0.1 ps so that a small negative slack never prints as zero
proc slack_figure { name min_max } {
  set worst {}
  foreach corner {slow fast} {
    set slack [sta::worst_slack $min_max -corner $corner]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no constrained $name path at $corner"
    }
    puts "$name $corner $slack"
    if { $worst eq {} || $slack < $worst } {
      set worst $slack
    }
  }
  return [format %.4f [expr { floor($worst * 1e4) / 1e4 }]]
}

set figures [open $::env(FIGURES) w]
puts $figures "setup_slack_ns = [slack_figure setup -max]"
puts $figures "hold_slack_ns = [slack_figure hold -min]"
close $figures
TCL

rm -f "$work/timing.txt"
if ! FLOW_HOME=$flow_home RESULTS=$results SDC=$root/flow/constraint.sdc FIGURES=$work/timing.txt \
        openroad -no_init -no_splash -exit -threads 2 "$work/timing.tcl" > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log" >&2
    fail "timing failed, see $work/timing.log"
fi
[[ $(grep -c ' = ' "$work/timing.txt" 2>/dev/null) == 2 ]] || fail "timing wrote no figures, see $work/timing.log"

violations=$(python3 "$root/benches/flow_figures.py" route_violations "$logs/5_2_route.log") \
    || fail "no violation count in $logs/5_2_route.log"

cat "$work/timing.txt"
echo "route_violations = $violations"
