# ----------------------------------------------------------------------
# make_part: draws part_active alone, one GDS a run
# ----------------------------------------------------------------------
# ACT_TOP=CELL magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/make_part.tcl
# CELL: vco_gm, vco_tail, vco_enable or vco_core (the three placed by
# place_active, default); GDS to ACT_OUT/CELL.gds (default build/lay).
# One GDS write a session: a second write in one session drops the
# resistors' rpm layer.
source [file join [file dirname [info script]] part_active.tcl]
set out [expr {[info exists env(ACT_OUT)] ? $env(ACT_OUT) : "build/lay"}]
set top [expr {[info exists env(ACT_TOP)] ? $env(ACT_TOP) : "vco_core"}]
file mkdir $out
cd $out
# no stale cells: every block is drawn from nothing
foreach f [glob -nocomplain *.mag] { file delete $f }
switch $top {
    vco_gm     { act::draw_gm }
    vco_tail   { act::draw_tail }
    vco_enable { act::draw_enable }
    vco_core   {
        act::draw_gm
        act::draw_tail
        act::draw_enable
        load vco_core
        act::place_active
    }
    default { error "make_part: unknown cell $top" }
}
load $top
gds write $top.gds
puts "make_part: wrote $out/$top.gds"
quit -noprompt
