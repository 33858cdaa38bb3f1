#!/usr/bin/env bash
# ----------------------------------------------------------------------
# sim/run_deck.sh: run one deck at one corner
# ----------------------------------------------------------------------
# sim/run_deck.sh CORNER DECK OUTDIR [mismatch]
# Runs one project deck (a bench of benches/ or a deck of sim/) outside
# sign-off, for the make targets: the kit's models at CORNER (sim/header.sh),
# every block of spice/, the kit's flip-flop, then the deck with $ROOT set to
# this checkout. The run happens in OUTDIR (run.sp, run.log); the deck's
# printed lines go to standard output. Exits non-zero when ngspice fails or
# prints an error.
set -eu
corner=$1; deck=$2; out=$3; mm=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
"$root/sim/rundir.sh" "$corner" "$out" $mm
{
  head -n 1 "$root/$deck"
  echo ".include $out/header.spice"
  for f in "$root"/spice/*.spice; do echo ".include $f"; done
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  tail -n +2 "$root/$deck" | grep -v '^\.include \$ROOT/spice/' | sed "s|\$ROOT|$root|g"
} > "$out/run.sp"
cd "$out"
if ! ngspice -b run.sp > run.log 2>&1; then
  echo "run_deck.sh: ngspice failed on $deck at $corner; see $out/run.log" >&2; exit 1
fi
if grep -qi '^error\|simulation interrupted\|no such vector\|no such variable' run.log; then
  echo "run_deck.sh: ngspice reported an error on $deck at $corner; see $out/run.log" >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log | grep -vE ' (targ|trig|from|at)=' || true
