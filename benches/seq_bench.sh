#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$(realpath -m "$SIGNOFF_DIR")
else
    work=$root/build/seq_bench
fi
cd "$root"
mkdir -p "$work"

fail() {
    echo "seq_bench: $*" >&2
    exit 1
}

# the model bench runs in two halves side by side, about 90 s each
first_cases=good,corrupted_key,reset_in_step,no_settle,late_settle,excursion_1,dead_uv,late_check_drop,slow_check_flag
second_cases=wrong_key,excursion_2,excursion_3,excursion_4,late_excursion,supply_droop,dead_ov,excursion_dead_uv,late_check_flag

# compile
iverilog -g2012 -o "$work/sequencer_tb.vvp" benches/sequencer_tb.sv rtl/sequencer.sv model/regulator.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; fail "the model bench did not compile"; }
iverilog -g2012 -o "$work/sequencer_reset_tb.vvp" benches/sequencer_reset_tb.sv rtl/sequencer.sv \
    >> "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; fail "the reset test did not compile"; }

# simulate
rm -f "$work/model_first.log" "$work/model_second.log" "$work/reset.log"
vvp -n "$work/sequencer_tb.vvp" +cases=$first_cases > "$work/model_first.log" 2>&1 &
first=$!
vvp -n "$work/sequencer_tb.vvp" +cases=$second_cases > "$work/model_second.log" 2>&1 &
second=$!
status=0
wait "$first" || status=1
wait "$second" || status=1
vvp -n "$work/sequencer_reset_tb.vvp" > "$work/reset.log" 2>&1 || status=1
[[ $status == 0 ]] || fail "a simulation failed, see $work/model_first.log, model_second.log and reset.log"

# figures
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    [[ $(wc -l <<< "$value") == 1 && -n "$value" ]] || fail "no $1 in $2"
    echo "$value"
}

failures=0
for log in model_first model_second reset; do
    count=$(figure failures "$work/$log.log")
    failures=$((failures + count))
done
unknowns=$(figure reset_unknowns "$work/reset.log")
grep -h -e ' expected ' -e ' unknown ' "$work/model_first.log" "$work/model_second.log" "$work/reset.log" >&2 || true

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
