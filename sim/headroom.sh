#!/usr/bin/env bash
# ----------------------------------------------------------------------
# headroom: make headroom at every corner
# ----------------------------------------------------------------------
# `make headroom` (R2): sim/headroom.sp at the five locked corners, one
# ngspice run each, in build/headroom/CORNER/; prints each corner's
# figures and exits non-zero if a run fails.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
status=0
for c in tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100; do
  out=$root/build/headroom/$c
  mkdir -p "$out"
  "$root/sim/rundir.sh" "$c" "$out"
  echo "[$c]"
  if ! (cd "$out" && ngspice -b "$root/sim/headroom.sp" > run.log 2>&1); then
    echo "headroom.sh: the run at $c failed; see $out/run.log" >&2; status=1
  fi
  grep -E '^[a-z_0-9]+ = ' "$out/run.log" | grep -vE ' (targ|trig|from|at)=' || status=1
done
exit $status
