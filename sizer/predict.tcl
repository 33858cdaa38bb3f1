# ----------------------------------------------------------------------
# sizer/predict.tcl: the cost model's KVCO for a written array
# ----------------------------------------------------------------------
#   tclsh sizer/predict.tcl ?-bench FILE? ?-tables DIR? ?NETLIST?
# From NETLIST's sized section (default spice/vco_varactor_array.spice;
# its "* unit i: tap ..." lines), prints at each corner the model's 13
# frequencies, 12 KVCO steps, ratio and code range.
# -bench FILE: a kvco record (runs/kvco/: "## CORNER" sections of the
# figures that `signoff sim signoff/vco.toml kvco --corner CORNER` printed,
# NAME = VALUE); the model is taken at the bench's code (C_fix moved by the
# bench's own 1/(w^2 L) at VCTRL 0.9 V from code 3, make tank's code) and
# printed over the bench's ratio and steps, with the prediction's error.
# -tables DIR: C-V tables (default build/size; one sweep each if missing).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cost.tcl]

set bench ""
set tables [file join $root build size]
while {[lindex $argv 0] in {-bench -tables}} {
    if {[lindex $argv 0] eq "-bench"} { set bench [lindex $argv 1] } else { set tables [lindex $argv 1] }
    set argv [lrange $argv 2 end]
}
set netlist [expr {[llength $argv] ? [lindex $argv 0] : [file join $root spice vco_varactor_array.spice]}]
if {[catch {varcost::drawn_units $netlist} units]} { puts stderr "predict.tcl: $units"; exit 1 }
lassign $units taps widths

# the kvco record's figures by corner: dict CORNER -> dict NAME -> VALUE
proc bench_figures {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set d [dict create]; set corner ""
    foreach line [split $t \n] {
        if {[regexp {^## (\S+)} $line -> corner]} { dict set d $corner [dict create]; continue }
        if {$corner eq "" || [string match "row *" $line]} { continue }
        foreach {all n v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9][0-9.eE+-]*)} $line] {
            dict set d $corner $n $v
        }
    }
    foreach c $settings::corners {
        foreach n {code ratio f09_c3 f_pt0 f_pt12 kvco_step0 kvco_step11} {
            if {![dict exists $d $c $n]} { error "predict.tcl: $file has no figure $n at $c" }
        }
    }
    return $d
}
if {$bench ne ""} {
    if {[catch {bench_figures $bench} figs]} { puts stderr $figs; exit 1 }
}

varcost::prepare all $tables
puts "# predict.tcl [expr {$bench ne "" ? "-bench $bench " : ""}]-tables $tables $netlist"
puts "# taps (V) {$taps}, widths (um) {[lmap w $widths {format %.3f $w}]}"
puts [format "%-12s %4s %7s %9s %9s  %s" corner code ratio range/MHz C_fix/pF "KVCO (MHz/V) of the 12 steps, 0.3 .. 1.5 V"]
set twopi [expr {2 * acos(-1)}]
foreach c $settings::corners {
    set code 3
    set keep [varcost::cfix $c]
    if {$bench ne ""} {
        set b [dict get $figs $c]
        set code [dict get $b code]
        set fc [dict get $b f09_c$code]; set f3 [dict get $b f09_c3]
        set shift [expr {1.0 / (($twopi * $fc * 1e9) ** 2 * $settings::L_tank)
                         - 1.0 / (($twopi * $f3 * 1e9) ** 2 * $settings::L_tank)}]
        set varcost::cfix_of($c) [expr {$keep + $shift}]
    }
    set t [varcost::evaluate $c $taps $widths]
    set fs [dict get $t freqs]
    puts [format "%-12s %4s %7.3f %9.1f %9.4f  %s" $c $code [dict get $t ratio] [expr {[dict get $t range] / 1e6}] \
        [expr {[varcost::cfix $c] * 1e12}] [lmap k [varcost::kvco $fs] {format %.1f [expr {$k / 1e6}]}]]
    if {$bench ne ""} {
        set ks {}
        for {set k 0} {$k < 12} {incr k} { lappend ks [format %.1f [dict get $b kvco_step$k]] }
        set br [dict get $b ratio]
        puts [format "%-12s %4s %7.3f %9.1f %9s  %s" "  bench" $code $br \
            [expr {1000 * ([dict get $b f_pt0] - [dict get $b f_pt12])}] "" $ks]
        puts [format "%-12s prediction / bench - 1: %+.1f%%" "" [expr {100.0 * ([dict get $t ratio] / $br - 1)}]]
        set varcost::cfix_of($c) $keep
    }
}
