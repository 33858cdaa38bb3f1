# ----------------------------------------------------------------------
# cv_fingers: the lowest unit's KVCO shape against finger width
# ----------------------------------------------------------------------
#   tclsh sim/cv_fingers.tcl DIR NF ?DIR NF ...?
# Each DIR holds the four corners' tables of the unit with its n-well on
# VCTRL made with NF fingers (sim/cv.sh CORNER 01v8_lvt DIR vctrl NF; W_u
# 10 um, so 10/NF um fingers). For each, corner and tap (0 and 0.024 V: on
# VSS, or one floor gap up), the unit's series capacitance S_u (fF, the
# sizer's model with the tank's swing of settings::tank_A) at VCTRL 0.3 and
# 1.5 V, its first and largest 0.1 V step, and their ratio: with the taps at
# their floor, the array's first KVCO step at a slow cold corner rests on
# this unit's, so the ratio bounds the array's.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizer cost.tcl]
if {[llength $argv] < 2 || [llength $argv] % 2} {
    puts stderr "usage: tclsh sim/cv_fingers.tcl DIR NF ?DIR NF ...?"; exit 2
}
puts [format "%-6s %-12s %6s %8s %8s %8s %8s %9s" fingers corner tap/V S0.3/fF S1.5/fF first/fF max/fF max/first]
foreach {dir nf} $argv {
    foreach corner $settings::corners {
        set key $corner/nf$nf
        set f [file join $dir cv_$settings::flavour\_wellvc_$corner.csv]
        if {![file exists $f]} { puts stderr "cv_fingers.tcl: no table $f"; exit 1 }
        varcost::load_csv $key $f
        foreach tap {0.0 0.024} {
            set ss {}
            foreach vc [varcost::vctrl_points] {
                # the unit's own swing a = A Cc/(Cc + C) (as varcost::unit_series)
                set A [settings::amp $corner $vc]
                set cc [expr {$settings::cc_ratio * $settings::cmax_per_um_wellvc * $settings::wu
                              * [dict get $settings::mim_scale $corner]}]
                set a [expr {$A * 5.0 / 6.0}]
                for {set it 0} {$it < 4} {incr it} {
                    set c [varcost::ceff $key $tap $vc $a]
                    set a [expr {$A * $cc / ($cc + $c)}]
                }
                lappend ss [expr {1e15 * $cc * $c / ($cc + $c)}]
            }
            set ks [lmap a [lrange $ss 0 end-1] b [lrange $ss 1 end] {expr {$b - $a}}]
            set mx [tcl::mathfunc::max {*}$ks]
            puts [format "%-6s %-12s %6.3f %8.2f %8.2f %8.2f %8.2f %9.2f" $nf $corner $tap \
                [lindex $ss 0] [lindex $ss end] [lindex $ks 0] $mx [expr {$mx / [lindex $ks 0]}]]
        }
    }
}
