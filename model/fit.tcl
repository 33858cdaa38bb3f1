# ----------------------------------------------------------------------
# model/fit.tcl: the model's parameters by linear least squares
# ----------------------------------------------------------------------
#   tclsh model/fit.tcl CORNER JOBS CVDIR PARAMS POINTS
# JOBS: the "job K: ..." lines of model/transients.sp; CVDIR: the unit's
# C-V tables at CORNER (sim/cv.sh, both wells). Each unit's series
# capacitance S_i(VCTRL) comes from the sizer's law (sizer/cost.tcl,
# varcost::unit_series) at its drawn tap and width; then, on jobs 0-9,
#   1/((2 pi f)^2 L) = C_fix + C_lsb code + k C_var(VCTRL),
#   C_var = 1/2 sum_i S_i
# is solved for C_fix, C_lsb and k. Writes PARAMS (vco_model's file) and
# POINTS (code and VCTRL of the 16 jobs, for model/vco_model_points.sv).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizer cost.tcl]

lassign $argv corner jobsfile cvdir paramsfile pointsfile
if {$pointsfile eq ""} {
    puts stderr "usage: tclsh model/fit.tcl CORNER JOBS CVDIR PARAMS POINTS"; exit 2
}

# ---- transistor frequencies: job -> {code vctrl f_hz}
set fh [open $jobsfile r]; set jobs {}
foreach line [split [string trim [read $fh]] \n] {
    if {![regexp {^job (\d+): code ([0-9.]+), VCTRL ([0-9.]+) V, f (-?[0-9.eE+-]+) GHz} $line -> k c v f]} {
        puts stderr "fit.tcl: can't read '$line'"; exit 1
    }
    if {$k != [llength $jobs]} { puts stderr "fit.tcl: job $k out of order"; exit 1 }
    if {$f <= 0} { puts stderr "fit.tcl: job $k (code $c, $v V) did not settle"; exit 1 }
    lappend jobs [list [expr {int(round($c))}] [expr {round($v * 100) / 100.0}] [expr {$f * 1e9}]]
}
close $fh
if {[llength $jobs] != 16} { puts stderr "fit.tcl: [llength $jobs] jobs, not 16"; exit 1 }

# ---- the drawn array: taps and widths (its sized section)
set fh [open [file join $root spice vco_varactor_array.spice] r]
set taps {}; set widths {}
foreach line [split [read $fh] \n] {
    if {[regexp {^\* unit (\d+): tap t\d+ = ([0-9.]+) V, W = (\d+) x ([0-9.]+) um} $line -> i t nf wf]} {
        lappend taps $t; lappend widths [expr {$nf * $wf}]
    }
}
close $fh
if {[llength $taps] != $settings::N} { puts stderr "fit.tcl: [llength $taps] units, not $settings::N"; exit 1 }

# ---- the law: S_i on the model's grid, 0 .. 1.6 V (the C-V tables' span)
foreach well {vdd vctrl} {
    set name [expr {$well eq "vdd" ? "cv_$settings::flavour\_$corner" : "cv_$settings::flavour\_wellvc_$corner"}]
    varcost::load_csv $corner [file join $cvdir $name.csv] $well
}
set v0 0.0; set dv 0.05; set ng 33
set s {}
for {set i 0} {$i < $settings::N} {incr i} {
    set row {}
    for {set j 0} {$j < $ng} {incr j} {
        set v [expr {$v0 + $j * $dv}]
        set su [lindex [varcost::unit_series $corner [lindex $taps $i] $v [settings::well $i]] 1]
        lappend row [expr {[lindex $widths $i] / $settings::wu * $su}]
    }
    lappend s $row
}
proc cvar {v} {
    global s v0 dv ng
    set x [expr {($v - $v0) / $dv}]
    set j [expr {min(int(floor($x)), $ng - 2)}]; set fx [expr {$x - $j}]
    set sum 0.0
    foreach row $s {
        set sum [expr {$sum + (1 - $fx) * [lindex $row $j] + $fx * [lindex $row [expr {$j + 1}]]}]
    }
    expr {0.5 * $sum}
}

# ---- least squares on jobs 0-9 (normal equations, 3 x 3)
set L $settings::L_tank
set twopi [expr {2 * acos(-1)}]
set ata {{0 0 0} {0 0 0} {0 0 0}}; set aty {0 0 0}
foreach job [lrange $jobs 0 9] {
    lassign $job c v f
    # in pF, so that the three columns are of one size
    set a [list 1.0 $c [expr {1e12 * [cvar $v]}]]
    set y [expr {1e12 / (($twopi * $f) ** 2 * $L)}]
    for {set p 0} {$p < 3} {incr p} {
        lset aty $p [expr {[lindex $aty $p] + [lindex $a $p] * $y}]
        for {set q 0} {$q < 3} {incr q} {
            lset ata $p $q [expr {[lindex $ata $p $q] + [lindex $a $p] * [lindex $a $q]}]
        }
    }
}
proc solve3 {m b} {
    for {set p 0} {$p < 3} {incr p} {
        set piv $p
        for {set r [expr {$p + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $m $r $p]) > abs([lindex $m $piv $p])} { set piv $r }
        }
        if {$piv != $p} {
            set t [lindex $m $p]; lset m $p [lindex $m $piv]; lset m $piv $t
            set t [lindex $b $p]; lset b $p [lindex $b $piv]; lset b $piv $t
        }
        if {[lindex $m $p $p] == 0} { error "singular fit" }
        for {set r [expr {$p + 1}]} {$r < 3} {incr r} {
            set g [expr {[lindex $m $r $p] / [lindex $m $p $p]}]
            for {set q $p} {$q < 3} {incr q} {
                lset m $r $q [expr {[lindex $m $r $q] - $g * [lindex $m $p $q]}]
            }
            lset b $r [expr {[lindex $b $r] - $g * [lindex $b $p]}]
        }
    }
    set x {0 0 0}
    for {set p 2} {$p >= 0} {incr p -1} {
        set t [lindex $b $p]
        for {set q [expr {$p + 1}]} {$q < 3} {incr q} { set t [expr {$t - [lindex $m $p $q] * [lindex $x $q]}] }
        lset x $p [expr {$t / [lindex $m $p $p]}]
    }
    return $x
}
if {[catch {solve3 $ata $aty} x]} { puts stderr "fit.tcl: $x"; exit 1 }
lassign $x cfix clsb k
set cfix [expr {$cfix * 1e-12}]; set clsb [expr {$clsb * 1e-12}]
if {!($cfix > 0 && $clsb > 0 && $k > 0)} {
    puts stderr "fit.tcl: unphysical fit: C_fix $cfix F, C_lsb $clsb F, k $k"; exit 1
}

# ---- the parameter file
set fh [open $paramsfile w]
puts $fh "# vco_model parameters at corner $corner: written by model/fit.tcl"
puts $fh "# (model/run.sh, make model), from 10 transients of the whole VCO on the"
puts $fh "# extracted core and the unit's C-V tables at this corner. Do not edit."
puts $fh "# f = 1/(2 pi sqrt(l (c_fix + c_lsb code + k c_var(VCTRL)))), F and H;"
puts $fh "# c_var = 1/2 sum of the units' series capacitance, on the grid below"
puts $fh "corner $corner"
puts $fh [format "l %.6e" $L]
puts $fh [format "c_fix %.9e" $cfix]
puts $fh [format "c_lsb %.9e" $clsb]
puts $fh [format "k %.9f" $k]
puts $fh "# grid: first VCTRL (V), step (V), points"
puts $fh [format "grid %.3f %.3f %d" $v0 $dv $ng]
puts $fh "# unit I J S: unit I's series capacitance (F, one side) at grid point J"
for {set i 0} {$i < $settings::N} {incr i} {
    for {set j 0} {$j < $ng} {incr j} {
        puts $fh [format "unit %d %d %.6e" $i $j [lindex $s $i $j]]
    }
}
close $fh
set fh [open $pointsfile w]
foreach job $jobs { puts $fh "[lindex $job 0] [lindex $job 1]" }
close $fh
puts [format "fit at %s: C_fix %.4f pF, C_lsb %.4f pF, k %.4f" $corner [expr {$cfix * 1e12}] [expr {$clsb * 1e12}] $k]
