# ----------------------------------------------------------------------
# model/compare.tcl: the model's frequency against the transistors
# ----------------------------------------------------------------------
#   tclsh model/compare.tcl JOBS ICARUS
# JOBS: model/transients.sp's "job K" lines; ICARUS: the "point K" lines
# of model/vco_model_points.sv. Prints each point's two frequencies and
# error, then err_fit_pct (jobs 0-9, fitted) and err_pct (jobs 10-15,
# never fitted): the largest |f_model / f_transistors - 1|, in %.
proc read_f {file tag} {
    set fh [open $file r]; set out {}
    foreach line [split [read $fh] \n] {
        if {[regexp "^$tag (\\d+): code (\\d+), VCTRL (\[0-9.\]+) V, f (-?\[0-9.eE+-\]+) GHz" $line -> k c v f]} {
            lappend out [list $c $v $f]
        }
    }
    close $fh
    return $out
}
lassign $argv jobsfile icarusfile
set tr [read_f $jobsfile job]
set md [read_f $icarusfile point]
if {[llength $tr] != 16 || [llength $md] != 16} {
    puts stderr "compare.tcl: [llength $tr] transistor and [llength $md] model points, not 16 each"; exit 1
}
set efit 0.0; set echk 0.0
for {set k 0} {$k < 16} {incr k} {
    lassign [lindex $tr $k] c v ft
    set fm [lindex $md $k 2]
    if {$ft <= 0 || $fm <= 0} { puts stderr "compare.tcl: point $k has no frequency"; exit 1 }
    set e [expr {100.0 * ($fm / $ft - 1)}]
    set kind [expr {$k < 10 ? "fit" : "check"}]
    puts [format "%-5s point %2d: code %d, VCTRL %.1f V: transistors %.5f GHz, model %.5f GHz, error %+.3f%%" \
        $kind $k $c $v $ft $fm $e]
    puts [format "f_tr_p%d_ghz = %.6f" $k $ft]
    puts [format "f_model_p%d_ghz = %.6f" $k $fm]
    if {$k < 10} { set efit [expr {max($efit, abs($e))}] } else { set echk [expr {max($echk, abs($e))}] }
}
puts [format "err_fit_pct = %.4f" $efit]
puts [format "err_pct = %.4f" $echk]
