# ----------------------------------------------------------------------
# sizer/runstats.tcl: median and mean of a list
# ----------------------------------------------------------------------
# For the sizer's comparison scripts (sizer/compare.tcl,
# sizer/readings.tcl). Definitions only.

proc median {xs} {
    set s [lsort -real $xs]; set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}
}
proc mean {xs} { expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])} }
