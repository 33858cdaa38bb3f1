# ----------------------------------------------------------------------
# sizer/predict.tcl: the cost model's KVCO for a written array
# ----------------------------------------------------------------------
#   tclsh sizer/predict.tcl ?NETLIST?
# Reads the taps and widths that make size wrote into NETLIST's sized
# section (default spice/vco_varactor_array.spice; its "* unit i: tap ..."
# lines), and prints, at each corner, the model's 13 frequencies, 12 KVCO
# steps, ratio and code range: the prediction set against the kvco bench.
# C-V tables from build/size (one sweep each when missing).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cost.tcl]

set netlist [expr {[llength $argv] ? [lindex $argv 0] : [file join $root spice vco_varactor_array.spice]}]
set fh [open $netlist r]; set text [read $fh]; close $fh
set taps {}; set widths {}
foreach line [split $text \n] {
    if {[regexp {^\* unit (\d+): tap t\d+ = ([0-9.]+) V, W = (\d+) x ([0-9.]+) um} $line -> i t nf wf]} {
        if {$i != [llength $taps]} { puts stderr "predict.tcl: unit $i out of order in $netlist"; exit 1 }
        lappend taps $t; lappend widths [expr {$nf * $wf}]
    }
}
if {[llength $taps] != $settings::N} {
    puts stderr "predict.tcl: found [llength $taps] units in $netlist, not $settings::N"; exit 1
}
varcost::prepare all [file join $root build size]
puts "# predict.tcl $netlist: taps (V) {$taps}, widths (um) {[lmap w $widths {format %.3f $w}]}"
puts [format "%-12s %7s %9s %9s %s" corner ratio range/MHz C_fix/pF "f (GHz) at 0.3 .. 1.5 V; KVCO (MHz/V) of the 12 steps"]
foreach c $settings::corners {
    set t [varcost::evaluate $c $taps $widths]
    set fs [dict get $t freqs]
    puts [format "%-12s %7.3f %9.1f %9.4f %s" $c [dict get $t ratio] [expr {[dict get $t range] / 1e6}] \
        [expr {[varcost::cfix $c] * 1e12}] [lmap f $fs {format %.5f [expr {$f / 1e9}]}]]
    puts [format "%-12s %s" "" [lmap k [varcost::kvco $fs] {format %.1f [expr {$k / 1e6}]}]]
}
