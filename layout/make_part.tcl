# ----------------------------------------------------------------------
# make_part: draws part_active's blocks alone, GDS to ACT_OUT
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/make_part.tcl
# ACT_OUT: output folder (default build/lay); ACT_CELLS: blocks to draw.
source [file join [file dirname [info script]] part_active.tcl]
set out [expr {[info exists env(ACT_OUT)] ? $env(ACT_OUT) : "build/lay"}]
set cells [expr {[info exists env(ACT_CELLS)] ? $env(ACT_CELLS) : "vco_gm vco_tail vco_enable vco_core"}]
file mkdir $out
cd $out
# no stale cells: every block is drawn from nothing
foreach f [glob -nocomplain *.mag] { file delete $f }
foreach c $cells {
    switch $c {
        vco_gm     { act::draw_gm }
        vco_tail   { act::draw_tail }
        vco_enable { act::draw_enable }
        vco_core   {
            foreach b {vco_gm vco_tail vco_enable} { if {[lsearch $cells $b] < 0} { error "make_part: vco_core needs $b drawn first" } }
            load vco_core
            act::place_active
        }
        default { error "make_part: unknown cell $c" }
    }
    load $c
    gds write $c.gds
    puts "make_part: wrote $out/$c.gds"
}
quit -noprompt
