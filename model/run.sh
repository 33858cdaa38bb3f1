#!/usr/bin/env bash
# ----------------------------------------------------------------------
# model/run.sh: fit the model at one corner and check it
# ----------------------------------------------------------------------
# Under sign-off (the model bench): no arguments; SIGNOFF_DIR, _HEADER,
# _NETLIST and _CORNER are set, and the run folder is SIGNOFF_DIR.
# make model: model/run.sh CORNER DIR, with the kit's models
# (sim/header.sh) and build/pex/vco_core.spice (make pex).
# Steps: the unit's C-V tables (sim/cv.sh, both wells); 16 transients of
# the whole VCO (model/transients.sp); the fit (model/fit.tcl: the swing,
# then C_fix, C_lsb and k by least squares on jobs 0-9); the model in Icarus
# at all 16 points (model/vco_model_points.sv). Prints err_pct (largest
# error of the check points 10-15, never fitted) and err_fit_pct (of the
# fit points), in %, and writes DIR/vco_CORNER.params. Exits non-zero when
# a simulation fails or a reading does not settle.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
fail() { echo "model/run.sh: $*" >&2; exit 1; }

. "$root/benches/command_dir.sh"
[ $# -eq 0 ] || [ $# -eq 2 ] || fail "usage: model/run.sh [CORNER DIR]"
command_dir "$@" || fail "no run folder"
cp "$root/model/transients.sp" .

unit_tables || fail "no C-V tables"

# ---- the transients
ngspice -b transients.sp > transients.log 2>&1 || fail "ngspice failed (transients.log)"
grep -q '^job 15:' transients.log || fail "transients.log has no job 15"
grep '^job ' transients.log > jobs.txt

# ---- the fit, then the model in Icarus at every point
tclsh "$root/model/fit.tcl" "$corner" jobs.txt cv "vco_$corner.params" points.txt > fit.log 2>&1 \
  || fail "fit failed: $(tail -1 fit.log)"
iverilog -g2012 -o points.vvp "$root/model/vco_model.sv" "$root/model/vco_model_points.sv" \
  || fail "iverilog failed"
vvp -n points.vvp +vco_params="vco_$corner.params" +points=points.txt > icarus.log 2>&1 \
  || fail "vvp failed (icarus.log)"
tclsh "$root/model/compare.tcl" jobs.txt icarus.log
