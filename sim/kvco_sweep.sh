#!/usr/bin/env bash
# ----------------------------------------------------------------------
# sim/kvco_sweep.sh: make kvco: eight codes over the control range
# ----------------------------------------------------------------------
# sim/kvco_sweep.sh CORNER: `make kvco`. The 8 codes x 13 control points of
# sim/kvco_sweep.sp at one corner, four ngspice runs at a time (one thread
# each), in build/kvco/CORNER/. Prints frequency (GHz) and KVCO (MHz/V, from
# the 0.1 V step above each point) and writes runs/kvco/CORNER.csv. A point
# with no settled frequency prints -1 and makes the command exit non-zero.
set -eu
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
"$root/sim/header.sh" "$corner" > /dev/null
out=$root/build/kvco/$corner
mkdir -p "$out" "$root/runs/kvco"
for c in 0 1 2 3 4 5 6 7; do
  mkdir -p "$out/c$c"
  sed "s/^\.param sw_code=0/.param sw_code=$c/" "$root/sim/kvco_sweep.sp" > "$out/c$c/deck.sp"
done
printf '%s\n' 0 1 2 3 4 5 6 7 | xargs -P 4 -I{} sh -c \
  "cd '$root' && sim/run_deck.sh '$corner' 'build/kvco/$corner/c{}/deck.sp' '$out/c{}' > '$out/c{}/figures.txt'"
csv=$root/runs/kvco/$corner.csv
echo "# make kvco CORNER=$corner (sim/kvco_sweep.sh): frequency in GHz and KVCO in MHz/V (to the next 0.1 V point)" > "$csv"
echo "code,vctrl_v,f_ghz,kvco_mhz_per_v" >> "$csv"
bad=0
for c in 0 1 2 3 4 5 6 7; do
  awk -v c=$c -F' = ' '/^f_pt[0-9]+ = /{ i=substr($1,5)+0; f[i]=$2 } END {
      for (i = 0; i <= 12; i++) {
        k = (i < 12 && f[i] > 0 && f[i+1] > 0) ? sprintf("%.2f", (f[i+1]-f[i])*1e4) : "";
        printf "%d,%.1f,%s,%s\n", c, 0.3 + 0.1*i, (i in f) ? f[i] : -1, k } }' "$out/c$c/figures.txt" >> "$csv"
done
grep -q ',-1,' "$csv" && bad=1
column -s, -t < <(tail -n +2 "$csv")
echo "written: runs/kvco/$corner.csv"
exit $bad
