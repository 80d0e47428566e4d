#!/bin/sh
# usage: scripts/loop_follow.sh CORNER, from the repository root, with ROVIC_STANDIN passed on
# runs the loop bench at one corner and prints its progress file while it runs
set -u
corner=${1:?corner}
signoff=${SIGNOFF:-signoff}
out=build/signoff/loop_$corner
progress=$out/spec/loop/$corner/progress.txt

$signoff sim signoff/rovic.toml loop --corner "$corner" --out "$out" &
sim=$!

# the sign-off empties its folder first, so an old progress file is gone before the first look
shown=0
while kill -0 "$sim" 2>/dev/null; do
  sleep 15
  if [ -f "$progress" ]; then
    total=$(wc -l < "$progress")
    if [ "$total" -gt "$shown" ]; then
      sed -n "$((shown + 1)),${total}p" "$progress"
      shown=$total
    fi
  fi
done
wait "$sim"
