#!/bin/sh
# usage: [CROSSING_CORNER=NAME] crossing_run.sh STATUS BENCH SIGNOFF-ARGUMENTS...
# Always exits 0, so that make goes on to the next run; the outcome goes into STATUS.
status=$1
bench=$2
shift 2
out=${status%.status}
config=signoff/rovic.toml
commit=$(git rev-parse --short=12 HEAD)
if [ -n "$(git status --porcelain -- circuits benches signoff model rtl)" ]; then
    commit="$commit+modified"
fi
start=$(date +%s)
rm -f "$out.refused"
${SIGNOFF:-signoff} sim -j 1 $config "$bench" "$@" --out "$out" > "$out.console" 2>&1
code=$?
# signoff sim refuses --at rscale or cscale for a deck whose own text never names them, even where
# its cells do, so such a run is made again at the crossing's named corner
if [ $code -ne 0 ] && [ -n "$CROSSING_CORNER" ] && grep -q "never uses {[rc]scale}" "$out.console"; then
    mv "$out.console" "$out.refused"
    config=scripts/crossing_corners.toml
    set -- --corner "$CROSSING_CORNER"
    ${SIGNOFF:-signoff} sim -j 1 $config "$bench" "$@" --out "$out" > "$out.console" 2>&1
    code=$?
fi
echo "exit $code seconds $(( $(date +%s) - start )) commit $commit config $config bench $bench arguments $*" > "$status.part"
mv "$status.part" "$status"
