# ----------------------------------------------------------------------
# command_dir.sh: run folder of a command bench
# ----------------------------------------------------------------------
# Sourced by the command benches (model/run.sh, benches/pnoise.sh):
#   command_dir CORNER DIR   make targets: the kit's models (sim/rundir.sh)
#                            and build/pex/vco_core.spice (make pex)
#   command_dir              under sign-off: SIGNOFF_DIR, _HEADER, _NETLIST
# Writes in the folder, and cds there: header.spice, cells.spice (the
# extracted core, vco_inductor, vco_buffer and the kit's flop and
# inverter), top.spice (vco_top), sources.inc and reading.inc (the
# benches' files, the core's inner nets renamed as cells.spice names them
# under an instance XTOP of vco_top). Sets corner, dir, net_map (for
# map_nets) and CV_HEADER for sim/cv.sh under sign-off.
#   map_nets FILE > OUT      a deck's xcore.BLOCK.NET renamed as above
#   unit_tables              the unit's C-V tables at the corner, each
#                            unit kind, in cv/ (sim/cv.sh)
command_dir() {
  local root netlist core lib c
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  if [ $# -eq 0 ]; then
    : "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
    corner=$SIGNOFF_CORNER; dir=$SIGNOFF_DIR
    # sign-off may write them there itself: never include a file in itself
    [ "$SIGNOFF_HEADER" -ef "$dir/header.spice" ] \
      || echo ".include $SIGNOFF_HEADER" > "$dir/header.spice"
    [ "$SIGNOFF_NETLIST" -ef "$dir/cells.spice" ] \
      || echo ".include $SIGNOFF_NETLIST" > "$dir/cells.spice"
    netlist=$SIGNOFF_NETLIST
    export CV_HEADER=$SIGNOFF_HEADER
  else
    corner=$1; dir=$2
    mkdir -p "$dir"; dir=$(cd "$dir" && pwd)
    core=$root/build/pex/vco_core.spice
    [ -s "$core" ] || { echo "command_dir: no extracted core at $core: run make pex" >&2; return 1; }
    "$root/sim/rundir.sh" "$corner" "$dir" || return 1
    lib=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    [ -f "$lib" ] || { echo "command_dir: no cell library at $lib" >&2; return 1; }
    netlist=$dir/cells.spice
    { echo "* the extracted core, the schematic blocks, the kit's cells (benches/command_dir.sh)"
      cat "$core" "$root/spice/vco_inductor.spice" "$root/spice/vco_buffer.spice"
      for c in sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__inv_4; do
        awk -v c="$c" 'toupper($1) == ".SUBCKT" && $2 == c {p = 1} p {print} p && toupper($1) == ".ENDS" {exit}' "$lib"
      done; } > "$netlist"
  fi
  cd "$dir" || return 1
  # inner nets: flat in the extraction (xvar_gp0), nested in the schematic
  if grep -q 'xvar_gp0' "$netlist"; then
    net_map='s/xcore\.xvar\./xtop.xcore.xvar_/g; s/xcore\.xbank\./xtop.xcore.xbank_/g'
  else
    net_map='s/xcore\./xtop.xcore./g'
  fi
  map_nets "$root/benches/dut_sources.inc" > sources.inc
  map_nets "$root/benches/reading.inc" > reading.inc
  echo ".include $root/spice/vco_top.spice" > top.spice
}

map_nets() {
  sed -e "$net_map" "$1"
}

unit_tables() {
  local root well
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  mkdir -p cv
  # each unit kind the array uses: its flavour and n-well (sizer/settings.tcl)
  local kinds fl
  kinds=$(cd "$root" && tclsh <<'TCL'
source sizer/cost.tcl
foreach w [varcost::wells] { puts "[settings::flavour_of $w] [expr {$w eq {hvt} ? {vdd} : $w}]" }
TCL
) || { echo "unit_tables: can't read the unit kinds from sizer/settings.tcl" >&2; return 1; }
  while read -r fl well; do
    "$root/sim/cv.sh" "$corner" "$fl" cv "$well" > "cv_${fl}_$well.log" 2>&1 || {
      echo "unit_tables: C-V sweep failed ($fl, n-well on $well): $(tail -1 "cv_${fl}_$well.log")" >&2
      return 1; }
  done <<< "$kinds"
}
