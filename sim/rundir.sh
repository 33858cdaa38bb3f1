#!/usr/bin/env bash
# ----------------------------------------------------------------------
# rundir: run folder with the kit start-up file
# ----------------------------------------------------------------------
# sim/rundir.sh CORNER DIR [mismatch]
# Makes DIR a run folder for the decks of the make targets: header.spice (the
# kit's models at CORNER, sim/header.sh) and .spiceinit, the kit's own ngspice
# start-up file (libs.tech/ngspice/spinit: ngbehavior=hsa, under which W is the
# total width of a multi-finger device and the model bin is chosen per finger,
# as the kit's models are written). `signoff sim` and `signoff run` set the
# same mode; without it a deck's nf > 1 devices fall into other bins.
set -eu
corner=${1:?usage: sim/rundir.sh CORNER DIR [mismatch]}
dir=${2:?usage: sim/rundir.sh CORNER DIR [mismatch]}
mm=${3:-}
init=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/ngspice/spinit
[ -f "$init" ] || { echo "rundir.sh: no ngspice start-up file at $init" >&2; exit 2; }
mkdir -p "$dir"
"$(dirname "$0")/header.sh" "$corner" $mm > "$dir/header.spice"
{ cat "$init"; echo "set num_threads=1"; } > "$dir/.spiceinit"
