#!/bin/sh
# usage: tests/logic/run.sh [build folder], from the repository root
set -u
build=${1:-build/logic}
mkdir -p "$build"
failed=0

for bench in reset decoder logic loop sequencer dither; do
  if ! iverilog -g2012 -Wall -I tests/logic -o "$build/tb_$bench.vvp" rtl/*.sv "tests/logic/tb_$bench.sv"; then
    echo "FAIL $bench: compile"
    failed=$((failed + 1))
  elif ! vvp -n "$build/tb_$bench.vvp"; then
    failed=$((failed + 1))
  fi
done

if ! verilator --lint-only -Wall --top-module rovic_logic rtl/*.sv; then
  echo "FAIL lint"
  failed=$((failed + 1))
fi

echo "logic tests: $failed failed"
[ "$failed" -eq 0 ]
