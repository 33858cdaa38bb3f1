#!/usr/bin/env bash
# ----------------------------------------------------------------------
# tests/model.sh: the model's Icarus bench and its planted cases
# ----------------------------------------------------------------------
# make test-model. The bench (model/vco_model_tb.sv) on the model as it
# stands must end "PASS"; then each tests/cases/model_*.patch (a
# deliberate test bug) is applied to a copy of the model in
# build/model_cases/ and the bench must end "FAIL". A planted case that
# passes is listed as a miss and does not fail the run; a bench that
# can't compile or run, or the model failing, does.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model_cases
command -v iverilog >/dev/null && command -v vvp >/dev/null \
  || { echo "tests/model.sh: iverilog or vvp not on PATH" >&2; exit 2; }
rm -rf "$out"; mkdir -p "$out"

bench() {   # bench DIR LOG: the bench on DIR/model/vco_model.sv; prints its last line
  local dir=$1 log=$2
  ( cd "$root" && iverilog -g2012 -o "$log.vvp" "$dir/model/vco_model.sv" model/vco_model_tb.sv ) \
    > "$log" 2>&1 || { echo "compile error"; return; }
  ( cd "$root" && vvp -n "$log.vvp" ) >> "$log" 2>&1
  grep -E '^vco_model_tb: (PASS|FAIL)' "$log" | tail -1
}

status=0
last=$(bench "$root" "$out/model.log")
echo "model: $last"
case $last in "vco_model_tb: PASS"*) ;; *)
  echo "tests/model.sh: the bench does not pass on the model (log: $out/model.log)" >&2; status=1 ;; esac

misses=0
for p in "$root"/tests/cases/model_*.patch; do
  name=$(basename "$p" .patch)
  mkdir -p "$out/$name/model"
  cp "$root/model/vco_model.sv" "$out/$name/model/"
  if ! ( cd "$out/$name" && patch -s -p1 < "$p" ); then
    echo "tests/model.sh: $name does not apply" >&2; status=1; continue
  fi
  last=$(bench "$out/$name" "$out/$name.log")
  case $last in
    "vco_model_tb: FAIL"*) echo "$name: caught ($last)" ;;
    *) echo "$name: MISSED, listed miss ($last; log $out/$name.log)"; misses=$((misses + 1)) ;;
  esac
done
echo "tests/model.sh: planted cases missed: $misses"
exit $status
