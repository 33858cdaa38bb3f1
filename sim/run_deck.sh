#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_deck: one deck at one corner, outside sign-off
# ----------------------------------------------------------------------
# sim/run_deck.sh [-x CORE] CORNER DECK OUTDIR [mismatch]
# Runs a bench of benches/ or a deck of sim/ as sign-off would: the kit's
# models at CORNER (sim/header.sh), every block of spice/, the kit's
# standard cells, then the deck with $ROOT set to this checkout. In OUTDIR:
# run.sp, run.log; printed figures to standard output.
# -x CORE: vco_core from an extracted netlist (build/pex/vco_core.spice)
# instead of spice/vco_core.spice. The deck's .include of benches/*.inc is
# then written inline, and each inner net xcore.xBLOCK.NET becomes
# xcore.xBLOCK_NET, the extraction's flat name.
# Exits non-zero when ngspice fails or prints an error.
set -eu
core=
if [ "${1:-}" = -x ]; then core=${2:?usage: sim/run_deck.sh [-x CORE] CORNER DECK OUTDIR [mismatch]}; shift 2; fi
corner=$1; deck=$2; out=$3; mm=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "$core" ]; then
  [ -s "$core" ] || { echo "run_deck.sh: no extracted core at $core" >&2; exit 2; }
  core=$(cd "$(dirname "$core")" && pwd)/$(basename "$core")
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
"$root/sim/rundir.sh" "$corner" "$out" $mm
body() {
  if [ -z "$core" ]; then cat "$1"; return; fi
  # inline bench includes, flat inner names
  awk -v root="$root" '
    /^\.include \$ROOT\/benches\/.*\.inc *$/ {
      f = $2; sub(/^\$ROOT/, root, f)
      while ((getline line < f) > 0) print line
      close(f); next }
    { print }' "$1" |
    sed -E 's/\b(xcore)\.(x[a-z0-9]+)\.([a-z0-9_$&]+)/\1.\2_\3/Ig'
}
{
  head -n 1 "$root/$deck"
  echo ".include $out/header.spice"
  for f in "$root"/spice/*.spice; do
    [ -n "$core" ] && [ "$(basename "$f")" = vco_core.spice ] && continue
    echo ".include $f"
  done
  [ -n "$core" ] && echo ".include $core"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  tail -n +2 "$root/$deck" | body /dev/stdin | grep -v '^\.include \$ROOT/spice/' | sed "s|\$ROOT|$root|g"
} > "$out/run.sp"
cd "$out"
if ! ngspice -b run.sp > run.log 2>&1; then
  echo "run_deck.sh: ngspice failed on $deck at $corner; see $out/run.log" >&2; exit 1
fi
if grep -qi '^error\|simulation interrupted\|no such vector\|no such variable' run.log; then
  echo "run_deck.sh: ngspice reported an error on $deck at $corner; see $out/run.log" >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log | grep -vE ' (targ|trig|from|at)=' || true
