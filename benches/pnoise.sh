#!/usr/bin/env bash
# ----------------------------------------------------------------------
# benches/pnoise.sh: phase-noise estimate at one corner
# ----------------------------------------------------------------------
# Under sign-off (the pnoise bench): no arguments; SIGNOFF_DIR, _HEADER,
# _NETLIST and _CORNER are set, and the run folder is SIGNOFF_DIR.
# make pnoise: benches/pnoise.sh CORNER DIR, with the kit's models
# (sim/header.sh) and build/pex/vco_core.spice (make pex).
# Steps: the unit's C-V tables (sim/cv.sh, both wells); each unit's share
# of KVCO by the sizer's law (benches/pnoise.tcl shares); the
# .noise runs and three settled readings (benches/pnoise.sp); the estimate
# and its terms (benches/pnoise.tcl report), from .noise: ngspice has
# no periodic noise analysis. Exits non-zero when a simulation fails; a
# reading that does not settle prints l_1mhz_dbc = 0.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
fail() { echo "benches/pnoise.sh: $*" >&2; exit 1; }

. "$root/benches/command_dir.sh"
[ $# -eq 0 ] || [ $# -eq 2 ] || fail "usage: benches/pnoise.sh [CORNER DIR]"
command_dir "$@" || fail "no run folder"

map_nets "$root/benches/pnoise.sp" > pnoise.sp
unit_tables || fail "no C-V tables"

# ---- shares of KVCO, the readings and the noise runs
tclsh "$root/benches/pnoise.tcl" shares "$corner" cv pnoise_k.inc > shares.log \
  || fail "shares failed: $(tail -1 shares.log)"
# its messages apart: interleaved, they split the printed lines
ngspice -b pnoise.sp > pnoise.log 2> pnoise.err || fail "ngspice failed (pnoise.log, pnoise.err)"
grep -q '^done' pnoise.log || fail "pnoise.log ends early: $(tail -1 pnoise.log)"

# ---- the estimate
tclsh "$root/benches/pnoise.tcl" report "$corner" pnoise.log pnoise.sp sources.inc \
  || fail "report failed"
