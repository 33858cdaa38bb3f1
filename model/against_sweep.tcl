# ----------------------------------------------------------------------
# model/against_sweep.tcl: the model's table against make kvco
# ----------------------------------------------------------------------
#   tclsh model/against_sweep.tcl TABLE SWEEP
# TABLE: runs/model/table_CORNER.txt (model/table.tcl); SWEEP:
# runs/kvco/CORNER.csv (make kvco, the transistors on the extracted
# core). Prints, a code a line, the KVCO ratio of each, the largest
# frequency error (%) and the largest KVCO step difference (MHz/V).
lassign $argv tablefile sweepfile
if {$sweepfile eq ""} { puts stderr "usage: tclsh model/against_sweep.tcl TABLE SWEEP"; exit 2 }
set fh [open $tablefile r]; set model [dict create]
foreach line [split [read $fh] \n] {
    if {[regexp {^code (\d) f_ghz (.*)$} $line -> c fs]} { dict set model $c $fs }
}
close $fh
set fh [open $sweepfile r]; set tr [dict create]
foreach line [split [read $fh] \n] {
    if {[regexp {^(\d),([0-9.]+),([0-9.]+),} $line -> c v f]} { dict lappend tr $c $f }
}
close $fh
proc steps {fs} { lmap a [lrange $fs 0 end-1] b [lrange $fs 1 end] { expr {($b - $a) * 1e4} } }
proc ratio {ks} {
    set m [lmap k $ks { expr {abs($k)} }]
    expr {[tcl::mathfunc::max {*}$m] / [tcl::mathfunc::min {*}$m]}
}
puts "# tclsh model/against_sweep.tcl $tablefile $sweepfile"
puts "# code, KVCO ratio (transistors, model), largest frequency error (%), largest KVCO step difference (MHz/V)"
for {set c 0} {$c < 8} {incr c} {
    if {![dict exists $model $c] || ![dict exists $tr $c]} { puts stderr "against_sweep.tcl: code $c missing"; exit 1 }
    set fm [dict get $model $c]; set ft [dict get $tr $c]
    if {[llength $fm] != 13 || [llength $ft] != 13} { puts stderr "against_sweep.tcl: code $c: not 13 points"; exit 1 }
    set km [steps $fm]; set kt [steps $ft]
    set ef 0.0; foreach a $fm b $ft { set ef [expr {max($ef, abs($a / $b - 1) * 100)}] }
    set ek 0.0; foreach a $km b $kt { set ek [expr {max($ek, abs($a - $b))}] }
    puts [format "code %d  ratio %.3f %.3f  f_err %.3f%%  kvco_diff %.1f MHz/V" $c [ratio $kt] [ratio $km] $ef $ek]
}
