# ----------------------------------------------------------------------
# make_part: draw the passive part alone (GDS for its checks)
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   layout/make_part.tcl   (env PAS_OUT: output folder, PAS_CELLS: cells)
source [file join [file dirname [info script]] part_passive.tcl]
set out [expr {[info exists env(PAS_OUT)] ? $env(PAS_OUT) : "build/lay"}]
set cells [expr {[info exists env(PAS_CELLS)] ? $env(PAS_CELLS) : "vco_varactor_array"}]
file mkdir $out
cd $out
foreach c $cells {
    if {[catch {pas::draw_[string range $c 4 end]} err]} {
        puts stderr "make_part: $c: $err"
        puts stderr $::errorInfo
        exit 1
    }
    puts "make_part: $c drawn"
    load $c
    select top cell
    expand
    puts "make_part: writing $c.gds"
    gds write $c.gds
}
quit -noprompt
