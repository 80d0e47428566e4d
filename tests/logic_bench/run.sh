#!/bin/sh
# usage: tests/logic_bench/run.sh [scratch folder], from the repository root after make all
set -u
scratch=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$scratch"
status=0

# cases closed around the model
bench=build/model/logic_bench
if [ ! -x "$bench" ]; then
  echo "FAIL $bench is not built (make all)"
  status=1
elif ! "$bench" tests/cases; then
  echo "FAIL the logic bench stopped"
  status=1
fi

# reset test in Icarus
if ! iverilog -g2012 -I tests/logic -o "$scratch/tb_reset.vvp" rtl/*.sv tests/logic/tb_reset.sv; then
  echo "FAIL reset test: compile"
  status=1
elif ! vvp -n "$scratch/tb_reset.vvp"; then
  status=1
fi

. scripts/cpu_minutes.sh
cpu_minutes "note: the logic bench used %s CPU minutes"
exit $status
