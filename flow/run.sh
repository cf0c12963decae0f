#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

# Drop the flags of a calling make
# Under `make -j` the jobserver and -k reach the stock flow through MAKEFLAGS, and its
# goals then run side by side and miss each other's outputs.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

export PROJECT_ROOT=$PWD

# Give Yosys a scratch folder that exists
# The abc pass makes its work folder under TMPDIR, and synthesis stops on mkdtemp when
# the caller's TMPDIR names a folder that does not exist.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}
export SEQUENCER_SDC=$PROJECT_ROOT/flow/constraint.sdc

work=build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk")

fail() {
    echo "flow: $*" >&2
    exit 1
}

flow_variable() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
export SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES)
export FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES)
[ -n "$results" ] && [ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] || fail "flow variables not read"

# Copy the kit's DRC deck to run on one thread
drc_deck=$PROJECT_ROOT/$work/sky130hd_drc.lydrc
sed 's/^threads([0-9]*)$/threads(1)/' "$(flow_variable KLAYOUT_DRC_FILE)" > "$drc_deck"
grep -q '^threads(1)$' "$drc_deck" || fail "thread count not found in the DRC deck"

# Run synthesis to the final layout and its DRC
# Both goals go to one make, because a second make in the same folder remakes
# every step from synthesis on.
echo "flow: synthesis, floorplan, placement, clock tree, routing and DRC on $NUM_CORES cores"
"${flow[@]}" KLAYOUT_DRC_FILE="$drc_deck" all drc > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; fail "the stock flow stopped (log in $work/flow.log)"; }
grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ +[0-9]+ ' "$work/flow.log" | sort -u | awk '{ printf "flow: %-24s %4d s\n", $1, $2 }'

# Time the routed block
echo "flow: slack at the slow and fast corners"
RESULTS=$results openroad -exit -no_init flow/timing.tcl > "$work/timing.log" 2>&1 \
    || { tail -30 "$work/timing.log"; fail "timing stopped (log in $work/timing.log)"; }

# Read the figures
echo "flow: wall time $SECONDS s"
flow/figures.sh "$logs" "$reports" "$work/timing.log"
