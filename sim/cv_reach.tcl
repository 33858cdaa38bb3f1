# ----------------------------------------------------------------------
# cv_reach: reach of the varactor unit from its tables
# ----------------------------------------------------------------------
# tclsh sim/cv_reach.tcl TABLEDIR OUTDIR, run by sim/cv.sh all (R1).
# For each corner and flavour, a unit on a 0 V tap with 0.25 V of gate
# swing: C_eff(VCTRL) (varcost::ceff), its range over 0-1.5 V, and the
# reach, the lowest VCTRL where C_eff has risen 10% of that range.
#   reach.csv         flavour,corner,vdd_v,ceff_min_ff,ceff_max_ff,reach_v,
#                     cmax_ss_ff_per_um
#   ceff_tap0.csv     C_eff (fF) against vctrl_v at tap 0
#   cv_gate0.csv      small-signal C (fF) against vctrl_v at gate 0 V
#   reach_wellvc.csv  the lvt unit, well on VCTRL and on VDD: reach and
#                     cmin_ss/cmax_ss (gate -0.45..1.65 V, VCTRL 0.3..1.5
#                     V), which set settings::cmax_per_um(_wellvc)
# cmax_ss in reach.csv: the largest small-signal C per um over gate
# -0.35..1.55 V and VCTRL 0.3..1.5 V. Prints the reach table.
source sizer/cost.tcl
lassign $argv tabdir outdir
if {$outdir eq ""} { puts stderr "usage: tclsh sim/cv_reach.tcl TABLEDIR OUTDIR"; exit 2 }
file mkdir $outdir
set A 0.25
set vdd {tt 1.8 ss_1v62_100 1.62 ss_1v62_m20 1.62 ff_1v98_m20 1.98 ff_1v62_100 1.62}
set flavours {01v8 01v8_lvt}
set vcs {}
for {set j 0} {$j <= 60} {incr j} { lappend vcs [expr {0.025 * $j}] }

set rf [open [file join $outdir reach.csv] w]
puts $rf "flavour,corner,vdd_v,ceff_min_ff,ceff_max_ff,reach_v,cmax_ss_ff_per_um"
puts [format "%-9s %-12s %8s %8s %8s %s" flavour corner Cmin/fF Cmax/fF reach/V "(unit ${settings::wu}/${settings::lu} um, tap 0 V, A = $A V)"]
set cols {}
foreach f $flavours {
    foreach c $settings::corners {
        set key ${f}_$c
        varcost::load_csv $key [file join $tabdir cv_${f}_$c.csv]
        set ce {}; set cg {}
        foreach vc $vcs {
            lappend ce [expr {[varcost::ceff $key 0.0 $vc $A] * 1e15}]
            lappend cg [expr {[varcost::cv $key 0.0 $vc] * 1e15}]
        }
        set cmin [tcl::mathfunc::min {*}$ce]; set cmax [tcl::mathfunc::max {*}$ce]
        set thr [expr {$cmin + 0.1 * ($cmax - $cmin)}]
        set reach NaN
        for {set j 1} {$j < [llength $vcs]} {incr j} {
            set a [lindex $ce [expr {$j - 1}]]; set b [lindex $ce $j]
            if {$a < $thr && $b >= $thr} {
                set reach [expr {[lindex $vcs [expr {$j - 1}]] + 0.025 * ($thr - $a) / ($b - $a)}]
                break
            }
        }
        if {$reach eq "NaN" && [lindex $ce 0] >= $thr} { set reach 0.0 }
        # largest small-signal C per um in the region the array uses
        set cmx 0.0
        for {set vg -0.35} {$vg <= 1.551} {set vg [expr {$vg + 0.025}]} {
            foreach vc {0.3 0.6 0.9 1.2 1.5} {
                set cmx [expr {max($cmx, [varcost::cv $key $vg $vc])}]
            }
        }
        set cmx [expr {$cmx * 1e15 / $settings::wu}]
        puts $rf [format "%s,%s,%s,%.3f,%.3f,%.3f,%.4f" $f $c [dict get $vdd $c] $cmin $cmax $reach $cmx]
        puts [format "%-9s %-12s %8.2f %8.2f %8.3f   Cmax_ss %.3f fF/um" $f $c $cmin $cmax $reach $cmx]
        lappend cols $key; set CE($key) $ce; set CG($key) $cg
        if {$reach eq "NaN" || $reach > 0.3} { lappend miss($f) $c }
    }
}
close $rf
# finding R1's rule: if the specified unit can't reach VCTRL 0.3 V, the lvt one
foreach f $flavours {
    if {[info exists miss($f)]} {
        puts "pfet_$f: reach above 0.3 V at [join $miss($f) {, }]"
    } else {
        puts "pfet_$f: reach at or below 0.3 V at every corner"
    }
}
puts [expr {[info exists miss(01v8)] ? "R1: pfet_01v8 can't reach VCTRL 0.3 V: the array uses pfet_01v8_lvt"
            : "R1: pfet_01v8 reaches VCTRL 0.3 V: the array keeps pfet_01v8"}]

foreach {name arr} {ceff_tap0.csv CE cv_gate0.csv CG} {
    set fh [open [file join $outdir $name] w]
    puts $fh "vctrl_v,[join $cols ,]"
    for {set j 0} {$j < [llength $vcs]} {incr j 2} {
        set row [format %.3f [lindex $vcs $j]]
        foreach k $cols { append row [format ",%.3f" [lindex [set ${arr}($k)] $j]] }
        puts $fh $row
    }
    close $fh
}

# ---- the lvt unit with its n-well on VCTRL, beside the well on VDD ----------
set rf [open [file join $outdir reach_wellvc.csv] w]
puts $rf "well,corner,vdd_v,ceff_min_ff,ceff_max_ff,reach_v,cmin_ss_ff_per_um,cmax_ss_ff_per_um"
puts [format "%-6s %-12s %8s %8s %8s %10s %10s  %s" well corner Cmin/fF Cmax/fF reach/V Cmin_ss Cmax_ss "(pfet_01v8_lvt, tap 0 V, A = $A V; C_ss in fF/um)"]
foreach well {vdd vctrl} {
    foreach c $settings::corners {
        set key lvt_${well}_$c
        set name [expr {$well eq "vdd" ? "cv_01v8_lvt_$c" : "cv_01v8_lvt_wellvc_$c"}]
        varcost::load_csv $key [file join $tabdir $name.csv]
        set ce {}
        foreach vc $vcs { lappend ce [expr {[varcost::ceff $key 0.0 $vc $A] * 1e15}] }
        set cmin [tcl::mathfunc::min {*}$ce]; set cmax [tcl::mathfunc::max {*}$ce]
        set thr [expr {$cmin + 0.1 * ($cmax - $cmin)}]
        set reach NaN
        if {[lindex $ce 0] >= $thr} { set reach 0.0 }
        for {set j 1} {$reach eq "NaN" && $j < [llength $vcs]} {incr j} {
            set a [lindex $ce [expr {$j - 1}]]; set b [lindex $ce $j]
            if {$a < $thr && $b >= $thr} {
                set reach [expr {[lindex $vcs [expr {$j - 1}]] + 0.025 * ($thr - $a) / ($b - $a)}]
            }
        }
        set cmx 0.0; set cmn Inf
        for {set jc 12} {$jc <= 60} {incr jc} {
            set vc [expr {0.025 * $jc}]
            for {set kg 0} {$kg <= 84} {incr kg} {
                set x [varcost::cv $key [expr {-0.45 + 0.025 * $kg}] $vc]
                set cmx [expr {max($cmx, $x)}]; set cmn [expr {min($cmn, $x)}]
            }
        }
        set cmx [expr {$cmx * 1e15 / $settings::wu}]; set cmn [expr {$cmn * 1e15 / $settings::wu}]
        puts $rf [format "%s,%s,%s,%.3f,%.3f,%.3f,%.4f,%.4f" $well $c [dict get $vdd $c] $cmin $cmax $reach $cmn $cmx]
        puts [format "%-6s %-12s %8.2f %8.2f %8.3f %10.4f %10.4f" $well $c $cmin $cmax $reach $cmn $cmx]
    }
}
close $rf
