#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

work=build/sequencer
model_params=tests/cases/model_params_nominal.txt

fail() {
    echo "sequencer: $*" >&2
    exit 1
}

# Read one summary figure, which must be printed exactly once
figure() {
    local name=$1 log=$2 values
    values=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log")
    [ "$(echo "$values" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $log"
    echo "$values"
}

mkdir -p "$work"
for file in rtl/rodqcc_sequencer.sv model/rodqcc_model.sv "$model_params" \
            tests/sequencer/rodqcc_sequencer_tb.sv tests/sequencer/rodqcc_sequencer_reset_tb.sv; do
    [ -f "$file" ] || fail "missing $file"
done

# Run the bench around the model
echo "sequencer: bench around the model"
iverilog -g2012 -Wall -s rodqcc_sequencer_tb -o "$work/bench.vvp" \
    rtl/rodqcc_sequencer.sv model/rodqcc_model.sv tests/sequencer/rodqcc_sequencer_tb.sv \
    || fail "the bench does not compile"
vvp -n "$work/bench.vvp" "+rodqcc_params=$model_params" > "$work/bench.log" \
    || { cat "$work/bench.log"; fail "the bench did not run"; }
grep -v '^failures = ' "$work/bench.log" || true

# Run the reset test
echo "sequencer: reset test"
iverilog -g2012 -Wall -s rodqcc_sequencer_reset_tb -o "$work/reset.vvp" \
    rtl/rodqcc_sequencer.sv tests/sequencer/rodqcc_sequencer_reset_tb.sv \
    || fail "the reset test does not compile"
vvp -n "$work/reset.vvp" > "$work/reset.log" \
    || { cat "$work/reset.log"; fail "the reset test did not run"; }
grep -v '^unknown_outputs = ' "$work/reset.log" || true

failures=$(figure failures "$work/bench.log")
unknown_outputs=$(figure unknown_outputs "$work/reset.log")
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
