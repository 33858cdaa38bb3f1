#!/usr/bin/env bash
# ----------------------------------------------------------------------
# buffer_check: clock buffer checks at each corner
# ----------------------------------------------------------------------
# sim/buffer_check.sh [-o DIR] CORNER...          vco_buffer at each corner
# sim/buffer_check.sh [-o DIR] --mismatch N       N mismatch samples at tt
# sim/buffer_check.sh [-o DIR] --start CORNER...  bias start-up
# `make buffer`. Runs sim/buffer_check.sp (or sim/buffer_start.sp), one
# ngspice at a time, each in a folder under DIR (default build/buffer)
# with the corner's header and start-up file (sim/rundir.sh), the kit's
# dfxtp_1 and buffer_opts.spice. Prints each result line, then a summary
# against the buffer's budgets (the architecture, section "Blocks, ports
# and budgets"):
#   duty 50 +-2 % (45-55 % over mismatch samples); every cycle below
#   0.1 VDD and above 0.9 VDD at 2.53 GHz; <= 0.8 mA at tt, 2.25 GHz;
#   low and no current when disabled; bias within 1% by 50 ns, overshoot
#   <= 10%.
# Exit 0 all within budget, 1 a figure out of budget, 2 a run failed.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out="$root/build/buffer"
if [ "${1:-}" = "-o" ]; then out=$2; shift 2; fi
[ $# -ge 1 ] || { echo "usage: $0 [-o DIR] CORNER... | --mismatch N | --start CORNER..." >&2; exit 2; }
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -f "$lib" ] || { echo "buffer_check.sh: no standard-cell netlist at $lib" >&2; exit 2; }

# prepare DIR CORNER [mismatch] [seed]: the run folder
prepare() {
    local d=$1 c=$2 mm=${3:-} seed=${4:-}
    mkdir -p "$d" || return 2
    "$here/rundir.sh" "$c" "$d" $mm || return 2
    awk '/^\.subckt sky130_fd_sc_hd__dfxtp_1 /,/^\.ends/' "$lib" > "$d/dfxtp_1.spice"
    grep -q '^\.ends' "$d/dfxtp_1.spice" || { echo "buffer_check.sh: no dfxtp_1 in $lib" >&2; return 2; }
    if [ -n "$seed" ]; then
        printf '.options seed=%s\n.csparam mc=1\n' "$seed" > "$d/buffer_opts.spice"
    else
        printf '.csparam mc=0\n' > "$d/buffer_opts.spice"
    fi
}

# run DIR DECK: ngspice in DIR; prints the deck's result lines
run() {
    local d=$1 deck=$2
    ( cd "$d" && ngspice -b "$deck" > ngspice.log 2>&1 ) || { echo "buffer_check.sh: ngspice failed in $d (see ngspice.log)" >&2; return 2; }
    grep -E '^(buffer_check|buffer_start) ' "$d/ngspice.log"
}

status=0
if [ "$1" = "--mismatch" ]; then
    n=${2:?--mismatch needs a sample count}
    res="$out/mismatch.txt"; mkdir -p "$out"; : > "$res"
    for s in $(seq 1 "$n"); do
        d="$out/mm_$s"
        prepare "$d" tt mismatch "$s" || exit 2
        lines=$(run "$d" "$here/buffer_check.sp") || exit 2
        line=$(echo "$lines" | grep 'duty_pct=' | head -1)
        [ -n "$line" ] || { echo "buffer_check.sh: sample $s printed no duty" >&2; exit 2; }
        echo "seed=$s $line" | tee -a "$res"
    done
    awk '{ for (i = 1; i <= NF; i++) if ($i ~ /^duty_pct=/) { split($i, a, "="); d = a[2] + 0;
           if (n == 0 || d < lo) lo = d; if (n == 0 || d > hi) hi = d; s += d; n++ } }
         END { printf "buffer_check mismatch samples=%d duty_min_pct=%.3f duty_max_pct=%.3f duty_mean_pct=%.3f %s\n",
               n, lo, hi, s / n, (lo >= 45 && hi <= 55) ? "within 45-55" : "OUT OF 45-55";
               exit (lo >= 45 && hi <= 55) ? 0 : 1 }' "$res" || status=1
    exit $status
fi

deck="$here/buffer_check.sp"
if [ "$1" = "--start" ]; then deck="$here/buffer_start.sp"; shift; fi
for c in "$@"; do
    d="$out/$(basename "$deck" .sp)_$c"
    prepare "$d" "$c" || exit 2
    lines=$(run "$d" "$deck") || exit 2
    [ -n "$lines" ] || { echo "buffer_check.sh: $c printed no figure" >&2; exit 2; }
    echo "$lines" | sed "s/^/$c /"
    # the budgets
    echo "$lines" | awk -v c="$c" '
      /duty_pct=/ { for (i = 1; i <= NF; i++) { split($i, a, "="); v[a[1]] = a[2] }
          bad = ""
          if (v["ok"] != 1) bad = bad " not-measured"
          if (v["duty_pct"] < 48 || v["duty_pct"] > 52) bad = bad " duty"
          if (v["f_ghz"] + 0 > 2.5 && (v["lo_max_v"] > 0.1 * vdd || v["hi_min_v"] < 0.9 * vdd)) bad = bad " swing"
          if (c == "tt" && v["f_ghz"] + 0 > 2.2 && v["f_ghz"] + 0 < 2.3 && v["ibuf_ma"] > 0.8) bad = bad " current"
          if (bad != "") { printf "%s FAIL amp_v=%s f_ghz=%s:%s\n", c, v["amp_v"], v["f_ghz"], bad; fails++ } }
      /disabled/ { for (i = 1; i <= NF; i++) { split($i, a, "="); v[a[1]] = a[2] }
          if (v["out_max_v"] > 0.1 * vdd || v["ibuf_ua"] > 1) { printf "%s FAIL disabled: out_max_v=%s ibuf_ua=%s\n", c, v["out_max_v"], v["ibuf_ua"]; fails++ } }
      /buffer_start ramp_ns=/ { for (i = 1; i <= NF; i++) { split($i, a, "="); v[a[1]] = a[2] }
          if (v["ok"] != 1 || v["settle_ns"] > 50 || v["overshoot_pct"] > 10) { printf "%s FAIL start-up: %s\n", c, $0; fails++ } }
      /vdd_v=/ { for (i = 1; i <= NF; i++) { split($i, a, "="); if (a[1] == "vdd_v") vdd = a[2] } }
      END { exit fails ? 1 : 0 }' || status=1
done
exit $status
