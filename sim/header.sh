#!/usr/bin/env bash
# ----------------------------------------------------------------------
# header: kit model header for one corner
# ----------------------------------------------------------------------
# sim/header.sh CORNER [mismatch]
# Prints the SPICE lines that load SKY130's device models at one of the
# project's locked corners (signoff/vco.limits.toml), for the decks that the
# make targets run outside sign-off (make cv, make size, make headroom,
# make kvco). `signoff sim` and `signoff run` load the same models themselves.
# An unknown corner is refused with exit 2.
set -eu
corner=${1:-}
mm=${2:-}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
[ -d "$kit" ] || { echo "header.sh: no SKY130 models at $kit" >&2; exit 2; }
case "$corner" in
  tt)          fet=tt; rc=nom;  rescap=res_typical__cap_typical; vdd=1.8;  temp=27 ;;
  ss_1v62_100) fet=ss; rc=high; rescap=res_high__cap_high;       vdd=1.62; temp=100 ;;
  ss_1v62_m20) fet=ss; rc=high; rescap=res_high__cap_high;       vdd=1.62; temp=-20 ;;
  ff_1v98_m20) fet=ff; rc=low;  rescap=res_low__cap_low;         vdd=1.98; temp=-20 ;;
  ff_1v62_100) fet=ff; rc=low;  rescap=res_low__cap_low;         vdd=1.62; temp=100 ;;
  *) echo "header.sh: unknown corner '$corner' (known: tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100)" >&2; exit 2 ;;
esac
mmsw=0; [ "$mm" = mismatch ] && mmsw=1
cat <<HDR
* SKY130 models at corner $corner ($fet, res $rc, cap $rc, $vdd V, $temp C); written by sim/header.sh
.param MC_MM_SWITCH=$mmsw MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$rc.spice
.include $kit/continuous/parameters_cap_$rc.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HDR
