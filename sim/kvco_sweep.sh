#!/usr/bin/env bash
# ----------------------------------------------------------------------
# kvco_sweep: make kvco, eight codes over control
# ----------------------------------------------------------------------
# sim/kvco_sweep.sh CORNER [JOBS]: sim/kvco_sweep.sp at one corner, the
# queue of 104 settled readings split by whole codes over JOBS workers
# (default nproc, at most 8), one ngspice run each in build/kvco/CORNER/wN.
# The core is the extraction (build/pex/vco_core.spice, `make pex`) when
# it exists, as sign-off simulates it, else the schematic; the CSV's first
# line says which. Prints frequency (GHz) and KVCO (MHz/V, to the next
# 0.1 V point), writes runs/kvco/CORNER.csv. A point with no settled
# frequency prints -1 and makes the command exit non-zero; a failed worker
# fails the command and writes no table.
set -eu
corner=${1:-tt}
jobs=${2:-$(nproc)}
root=$(cd "$(dirname "$0")/.." && pwd)
"$root/sim/header.sh" "$corner" > /dev/null
case $jobs in ''|*[!0-9]*|0) echo "kvco_sweep.sh: JOBS must be a whole number from 1, not '$jobs'" >&2; exit 2 ;; esac
# whole codes: a worker a code at most
ncode=8; npt=13
if [ "$jobs" -gt "$ncode" ]; then jobs=$ncode; fi
out=$root/build/kvco/$corner
pex=$root/build/pex/vco_core.spice
rm -rf "$out"
mkdir -p "$out" "$root/runs/kvco"
if [ -s "$pex" ]; then xopt=(-x "$pex"); core="the extracted core (build/pex/vco_core.spice)"
else xopt=(); core="the schematic core (no build/pex/vco_core.spice)"; fi
deck=$root/sim/kvco_sweep.sp
[ "$(grep -c -e '^let jfirst = 0$' -e '^let jend = 104$' "$deck")" = 2 ] \
  || { echo "kvco_sweep.sh: sim/kvco_sweep.sp has no 'let jfirst = 0' and 'let jend = 104' lines" >&2; exit 2; }
cd "$root"

# ---- workers: codes 8w/n to 8(w+1)/n - 1, started together
pids=()
for ((w = 0; w < jobs; w++)); do
  c0=$(( ncode*w/jobs )); c1=$(( ncode*(w + 1)/jobs ))
  wdir=build/kvco/$corner/w$w
  mkdir -p "$wdir"
  sed -e "s/^let jfirst = 0\$/let jfirst = $(( npt*c0 ))/" \
      -e "s/^let jend = 104\$/let jend = $(( npt*c1 ))/" "$deck" > "$wdir/kvco_sweep.sp"
  echo "worker $w: codes $c0-$(( c1 - 1 )), jobs $(( npt*c0 ))-$(( npt*c1 - 1 ))" > "$wdir/jobs.txt"
  sim/run_deck.sh "${xopt[@]}" "$corner" "$wdir/kvco_sweep.sp" "$wdir" \
    > "$wdir/figures.txt" 2> "$wdir/errors.txt" &
  pids+=($!)
done

# ---- every worker must finish cleanly
failed=0
for ((w = 0; w < jobs; w++)); do
  if ! wait "${pids[$w]}"; then
    echo "kvco_sweep.sh: worker $w ($(cut -d: -f2- "$out/w$w/jobs.txt")) failed:" >&2
    cat "$out/w$w/errors.txt" >&2
    failed=1
  fi
done
[ $failed = 0 ] || { echo "kvco_sweep.sh: no table written (runs/kvco/$corner.csv as it was)" >&2; exit 1; }

# ---- merge: each of the 104 readings exactly once
for ((w = 0; w < jobs; w++)); do cat "$out/w$w/figures.txt"; done > "$out/figures.txt"
csv=$root/runs/kvco/$corner.csv
tmp=$out/table.csv
echo "# make kvco CORNER=$corner (sim/kvco_sweep.sh) on $core: frequency in GHz, KVCO in MHz/V to the next 0.1 V point" > "$tmp"
echo "code,vctrl_v,f_ghz,kvco_mhz_per_v" >> "$tmp"
if ! awk -F' = ' '/^f_pt[0-9]+ = /{ j = substr($1,5)+0; n[j]++; f[j] = $2 } END {
    for (j = 0; j < 104; j++) if (n[j] != 1) {
      printf "kvco_sweep.sh: reading %d printed %d times\n", j, n[j] > "/dev/stderr"; bad = 1 }
    if (bad) exit 1
    for (c = 0; c < 8; c++) for (i = 0; i <= 12; i++) {
      j = 13*c + i
      k = (i < 12 && f[j] > 0 && f[j+1] > 0) ? sprintf("%.2f", (f[j+1]-f[j])*1e4) : ""
      printf "%d,%.1f,%s,%s\n", c, 0.3 + 0.1*i, f[j], k } }' "$out/figures.txt" >> "$tmp"; then
  echo "kvco_sweep.sh: no table written (runs/kvco/$corner.csv as it was)" >&2; exit 1
fi
mv "$tmp" "$csv"
bad=0
grep -q ',-1,' "$csv" && bad=1
column -s, -t < <(tail -n +2 "$csv")
echo "written: runs/kvco/$corner.csv"
exit $bad
