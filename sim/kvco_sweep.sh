#!/usr/bin/env bash
# ----------------------------------------------------------------------
# kvco_sweep: make kvco, eight codes over control
# ----------------------------------------------------------------------
# sim/kvco_sweep.sh CORNER: sim/kvco_sweep.sp at one corner, one ngspice
# run (104 settled readings in one queue), in build/kvco/CORNER/. The core
# is the extraction (build/pex/vco_core.spice, `make pex`) when it exists,
# as sign-off simulates it, else the schematic; the CSV's first line says
# which. Prints frequency (GHz) and KVCO (MHz/V, to the next 0.1 V point),
# writes runs/kvco/CORNER.csv. A point with no settled frequency prints -1
# and makes the command exit non-zero.
set -eu
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
"$root/sim/header.sh" "$corner" > /dev/null
out=$root/build/kvco/$corner
pex=$root/build/pex/vco_core.spice
mkdir -p "$out" "$root/runs/kvco"
if [ -s "$pex" ]; then xopt=(-x "$pex"); core="the extracted core (build/pex/vco_core.spice)"
else xopt=(); core="the schematic core (no build/pex/vco_core.spice)"; fi
cd "$root"
sim/run_deck.sh "${xopt[@]}" "$corner" sim/kvco_sweep.sp "$out" > "$out/figures.txt"
csv=$root/runs/kvco/$corner.csv
echo "# make kvco CORNER=$corner (sim/kvco_sweep.sh) on $core: frequency in GHz, KVCO in MHz/V to the next 0.1 V point" > "$csv"
echo "code,vctrl_v,f_ghz,kvco_mhz_per_v" >> "$csv"
awk -F' = ' '/^f_pt[0-9]+ = /{ f[substr($1,5)+0] = $2 } END {
    for (c = 0; c < 8; c++) for (i = 0; i <= 12; i++) {
      j = 13*c + i
      k = (i < 12 && f[j] > 0 && f[j+1] > 0) ? sprintf("%.2f", (f[j+1]-f[j])*1e4) : ""
      printf "%d,%.1f,%s,%s\n", c, 0.3 + 0.1*i, (j in f) ? f[j] : -1, k } }' "$out/figures.txt" >> "$csv"
bad=0
grep -q ',-1,' "$csv" && bad=1
column -s, -t < <(tail -n +2 "$csv")
echo "written: runs/kvco/$corner.csv"
exit $bad
