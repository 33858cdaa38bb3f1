#!/usr/bin/env bash
# ----------------------------------------------------------------------
# cv: varactor unit and array C-V tables
# ----------------------------------------------------------------------
# Varactor unit C-V tables (`make cv`, R1) and the block decks
# (`make blocks`). Usage:
#   sim/cv.sh CORNER FLAVOUR OUTDIR [WELL [NF]]
#       one table, OUTDIR/cv_FLAVOUR_CORNER.csv (WELL vdd, the default) or
#       cv_FLAVOUR_wellvc_CORNER.csv (WELL vctrl, the lowest units); NF
#       the unit's fingers (default: the settings' for WELL)
#   sim/cv.sh [all [OUTDIR]]
#       five corners x both flavours, well on VDD, and the lvt unit with
#       its well on VCTRL (OUTDIR build/cv); reach and plot in runs/cv/
#   sim/cv.sh run DECK CORNER [OUTDIR]
#       sim/DECK.sp with the array and band bank: cv_array, bandbank_ac,
#       bandbank_dc
# FLAVOUR 01v8 or 01v8_lvt; the unit from sizer/settings.tcl. Deck
# sim/cv_unit.sp, one ngspice a table; a missing or short table fails.
# CV_HEADER=FILE: the models from FILE (a command bench under sign-off).
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
corners="tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100"
flavours="01v8 01v8_lvt"
rows_expected=$((89 * 65))

one() {   # one CORNER FLAVOUR OUTDIR [WELL [NF]]
  local corner=$1 flavour=$2 out=$3 well=${4:-vdd} nf=${5:-} name
  case " $flavours " in *" $flavour "*) ;; *)
    echo "cv.sh: unknown flavour '$flavour' (known: $flavours)" >&2; return 2 ;; esac
  case $well in
    vdd)   name=cv_${flavour}_${corner} ;;
    vctrl) name=cv_${flavour}_wellvc_${corner} ;;
    *) echo "cv.sh: unknown well '$well' (known: vdd vctrl)" >&2; return 2 ;;
  esac
  mkdir -p "$out"
  local run; run=$(mktemp -d "$out/run_${name#cv_}.XXXX")
  # the corner's models: sign-off's header (CV_HEADER, with its start-up
  # file already set), else sim/header.sh's
  if [ -n "${CV_HEADER:-}" ]; then
    echo ".include $CV_HEADER" > "$run/header.spice"
  else
    "$here/rundir.sh" "$corner" "$run" || { rm -rf "$run"; return 2; }
  fi
  # the n-well: the corner's VDD (.param vdd of the header), or VCTRL
  if [ "$well" = vdd ]; then
    echo "Vw vw 0 dc {vdd}" > "$run/cv_well.spice"
  else
    echo "Vw vw vc dc 0" > "$run/cv_well.spice"
  fi
  # unit geometry from the sizer's settings (one source for both)
  read -r wu lu nfu < <(cd "$root" && CV_WELL=$well tclsh <<'TCL'
source sizer/settings.tcl
puts "$settings::wu $settings::lu [settings::nf_of $env(CV_WELL)]"
TCL
)
  if [ -n "$nf" ]; then
    case $nf in ''|*[!0-9]*|0) echo "cv.sh: NF must be a whole number above 0, not '$nf'" >&2; return 2 ;; esac
    nfu=$nf
  fi
  # AS/AD/PS/PD as the kit's layout gives them: 0.29 um diffusions, nf fingers
  awk -v f="$flavour" -v w="$wu" -v l="$lu" -v nf="$nfu" 'BEGIN{
    wf = w/nf; nd = int((nf+1)/2); ns = int((nf+2)/2);
    printf ".subckt cvunit d g s b\n";
    printf "XM d g s b sky130_fd_pr__pfet_%s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g\n", \
      f, w, l, nf, nd*wf*0.29, ns*wf*0.29, 2*nd*(wf+0.29), 2*ns*(wf+0.29);
    printf ".ends cvunit\n" }' > "$run/cv_device.spice"
  ( cd "$run" && ngspice -b "$here/cv_unit.sp" > ngspice.log 2>&1 ) || {
    echo "cv.sh: ngspice failed for $name (log: $run/ngspice.log)" >&2; return 1; }
  local n; n=$(($(wc -l < "$run/cv_table.csv") - 1))
  if [ "$n" -ne "$rows_expected" ] || grep -qi "nan\|inf" "$run/cv_table.csv"; then
    echo "cv.sh: $name gave $n of $rows_expected points or a non-finite value (log: $run/ngspice.log)" >&2
    return 1
  fi
  mv "$run/cv_table.csv" "$out/$name.csv"
  rm -rf "$run"
  echo "cv.sh: $out/$name.csv ($n points)"
}

if [ $# -eq 0 ] || [ "${1:-}" = all ]; then
  out=${2:-$root/build/cv}
  pids=(); fail=0
  for c in $corners; do
    for fw in 01v8:vdd 01v8_lvt:vdd 01v8_lvt:vctrl; do
      one "$c" "${fw%%:*}" "$out" "${fw##*:}" & pids+=($!)
      if [ ${#pids[@]} -ge 2 ]; then wait "${pids[0]}" || fail=1; pids=("${pids[@]:1}"); fi
    done
  done
  for p in "${pids[@]}"; do wait "$p" || fail=1; done
  [ $fail -eq 0 ] || { echo "cv.sh: a sweep failed" >&2; exit 1; }
  # reach per corner and flavour (the sizer's own C_eff), small CSVs, the plot
  (cd "$root" && tclsh sim/cv_reach.tcl "$out" "$root/runs/cv") || exit 1
  python3 "$here/cv_plot.py" "$root/runs/cv" || exit 1
  exit 0
fi

if [ "${1:-}" = run ]; then
  # a block deck: sim/DECK.sp at CORNER, from a folder holding header.spice
  # and dut.spice (.include of the array and the band bank); its CSVs land in
  # OUTDIR as NAME_CORNER.csv
  deck=${2:?usage: sim/cv.sh run DECK CORNER [OUTDIR]}; corner=${3:?usage: sim/cv.sh run DECK CORNER [OUTDIR]}
  out=${4:-$root/build/cv}
  [ -f "$here/$deck.sp" ] || { echo "cv.sh: no deck sim/$deck.sp" >&2; exit 2; }
  mkdir -p "$out"
  run=$(mktemp -d "$out/run_${deck}_${corner}.XXXX")
  "$here/rundir.sh" "$corner" "$run" || { rm -rf "$run"; exit 2; }
  printf '.include %s\n.include %s\n' "$root/spice/vco_varactor_array.spice" \
    "$root/spice/vco_band_bank.spice" > "$run/dut.spice"
  ( cd "$run" && ngspice -b "$here/$deck.sp" > ngspice.log 2>&1 ) || {
    echo "cv.sh: ngspice failed on $deck at $corner (log: $run/ngspice.log)" >&2; exit 1; }
  n=0
  for f in "$run"/*.csv; do
    [ -s "$f" ] || continue
    if grep -qi "nan\|inf\|fail" "$f"; then
      echo "cv.sh: $deck at $corner: $(basename "$f") has a failed or non-finite value (log: $run/ngspice.log)" >&2; exit 1
    fi
    b=$(basename "$f" .csv); mv "$f" "$out/${b}_$corner.csv"; n=$((n + 1))
    echo "cv.sh: $out/${b}_$corner.csv"
  done
  [ $n -gt 0 ] || { echo "cv.sh: $deck at $corner wrote no table (log: $run/ngspice.log)" >&2; exit 1; }
  rm -rf "$run"
  exit 0
fi

[ $# -ge 3 ] && [ $# -le 5 ] || { echo "usage: sim/cv.sh CORNER FLAVOUR OUTDIR [WELL [NF]] | sim/cv.sh [all [OUTDIR]] | sim/cv.sh run DECK CORNER [OUTDIR]" >&2; exit 2; }
one "$@"
