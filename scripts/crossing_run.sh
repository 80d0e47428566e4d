#!/bin/sh
# usage: crossing_run.sh STATUS BENCH SIGNOFF-ARGUMENTS...
# Runs one bench at one crossing and always exits 0, so that make goes on to the next run.
# The exit code, wall time and commit go into STATUS, which the document generator reads.
status=$1
bench=$2
shift 2
out=${status%.status}
commit=$(git rev-parse --short=12 HEAD)
if [ -n "$(git status --porcelain -- circuits benches signoff model rtl)" ]; then
    commit="$commit+modified"
fi
start=$(date +%s)
${SIGNOFF:-signoff} sim -j 1 signoff/rovic.toml "$bench" "$@" --out "$out" > "$out.console" 2>&1
code=$?
echo "exit $code seconds $(( $(date +%s) - start )) commit $commit bench $bench arguments $*" > "$status.part"
mv "$status.part" "$status"
