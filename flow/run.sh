#!/bin/sh
# usage: flow/run.sh OUT, from the repository root
set -eu
out=$(mkdir -p "${1:?run folder}" && cd "$1" && pwd)
root=$(pwd)
. "$root/scripts/cpu_minutes.sh"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
results="$out/results/asap7/rovic/base"
logs="$out/logs/asap7/rovic/base"
reports="$out/reports/asap7/rovic/base"

# The thread count is fixed, so that every machine routes the same layout.
threads=8
started=$(date +%s)
echo "flow: synthesis to the final report on $threads threads"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  NUM_CORES=$threads OR_SEED=1 finish > "$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log"
  echo "flow: the stock flow stopped" >&2
  exit 1
}
echo "flow: finished in $(( ($(date +%s) - started) / 60 )) minutes"

# sign-off timing, one library corner a session
for corner in slow fast; do
  RESULTS="$results" CORNER_NAME=$corner ROOT="$root" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 || {
    tail -n 20 "$out/timing_$corner.log"
    exit 1
  }
  grep -E '^[a-z_]+ = ' "$out/timing_$corner.log"
done

python3 "$root/flow/figures.py" --logs "$logs" --reports "$reports" --timing "$out"/timing_slow.log "$out"/timing_fast.log
cpu_minutes "note: the flow bench used %s CPU minutes"
