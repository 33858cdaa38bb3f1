# ----------------------------------------------------------------------
# sizer/rewrite.tcl: the sized section again, same sizes
# ----------------------------------------------------------------------
#   tclsh sizer/rewrite.tcl ?NETLIST?    (make rewrite)
# Writes the sized section again under today's settings, with no search:
# widths from the section's unit lines, taps from the ladder's drawn
# lengths (as realised). Each tap is lifted to a floor gap above the one
# beneath, as the cost's gaps are (varcost::taps). The note line keeps the
# search's note and says it was rewritten.

set here [file dirname [file normalize [info script]]]
source [file join $here settings.tcl]
source [file join $here array_netlist.tcl]
set netlist [expr {[llength $argv] == 1 ? [lindex $argv 0]
                   : [file join [file dirname $here] spice vco_varactor_array.spice]}]
if {[catch {arraynet::markers $netlist} m]} { puts stderr "rewrite.tcl: $m"; exit 2 }
lassign $m b e
set fh [open $netlist]; set all [split [read $fh] \n]; close $fh
set note ""
set widths {}; set rs {}
foreach l [lrange $all [expr {$b + 1}] [expr {$e - 1}]] {
    if {$note eq "" && [regexp {^\* (sizes by .*)$} $l -> n]} { set note $n }
    if {[regexp {^\* unit (\d+): tap t\d+ = [0-9.]+ V, W = (\d+) x ([0-9.]+) um} $l -> i nf wf]} {
        if {$i != [llength $widths]} { puts stderr "rewrite.tcl: unit $i out of order"; exit 1 }
        lappend widths [expr {$nf * $wf}]
    }
    if {[regexp {^XRL\d+ \S+ \S+ \S+ \S+ l=([0-9.]+)$} $l -> len]} {
        lappend rs [settings::res_high_po $settings::ladder_w $len]
    }
}
# realised taps: ratios of the drawn segments
set rsum [tcl::mathop::+ {*}$rs]
set acc 0.0
set taps [expr {$settings::tap0_vss ? {0.0} : {}}]
foreach r [lrange $rs 0 end-1] {
    set acc [expr {$acc + $r}]
    lappend taps [expr {$settings::VREF * $acc / $rsum}]
}
if {[llength $taps] != $settings::N || [llength $widths] != $settings::N || $note eq ""} {
    puts stderr "rewrite.tcl: $netlist: [llength $widths] units, [llength $taps] taps read, $settings::N expected, note '$note'"
    exit 1
}
regsub {, rewritten by sizer/rewrite.tcl.*$} $note "" note
# lift each tap to the floor above the one beneath (unit 0 on VSS stays 0)
set floor [settings::floor_gap]
set prev 0.0
set lifted {}
foreach t $taps {
    if {[llength $lifted] == 0 && $settings::tap0_vss} {
        lappend lifted 0.0
        continue
    }
    set t [expr {max($t, $prev + $floor)}]
    lappend lifted $t
    set prev $t
}
arraynet::replace $netlist [arraynet::lines $lifted $widths \
    "$note, rewritten by sizer/rewrite.tcl (shortest segment $settings::res_lmin um)"]
puts "rewrite.tcl: taps [lmap t $lifted {format %.4f $t}]; widths $widths"
