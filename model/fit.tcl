# ----------------------------------------------------------------------
# model/fit.tcl: the model's parameters by linear least squares
# ----------------------------------------------------------------------
#   tclsh model/fit.tcl CORNER JOBS CVDIR PARAMS POINTS
# JOBS: the "job K: ..." lines of model/transients.sp; CVDIR: the unit's
# C-V tables at CORNER (sim/cv.sh, both wells). On jobs 0-9:
#   A = a0 + a1 code + a2 VCTRL   the tank's swing a side (V), from each
#                                 job's differential peak-to-peak / 4
#   S_i(VCTRL, A)                 unit i's series capacitance by the
#                                 sizer's law (varcost::unit_series) at
#                                 its drawn tap and width, on a grid
#   1/((2 pi f)^2 L) = C_fix + C_lsb code + k C_var,  C_var = 1/2 sum S_i
# solved for C_fix, C_lsb and k by linear least squares. Writes PARAMS
# (vco_model's file) and POINTS (the 16 jobs' code and VCTRL).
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
    if {![regexp {^job (\d+): code ([0-9.]+), VCTRL ([0-9.]+) V, f (-?[0-9.eE+-]+) GHz, swing ([0-9.eE+-]+) V pp} $line -> k c v f app]} {
        puts stderr "fit.tcl: can't read '$line'"; exit 1
    }
    if {$k != [llength $jobs]} { puts stderr "fit.tcl: job $k out of order"; exit 1 }
    if {$f <= 0} { puts stderr "fit.tcl: job $k (code $c, $v V) did not settle"; exit 1 }
    lappend jobs [list [expr {int(round($c))}] [expr {round($v * 100) / 100.0}] [expr {$f * 1e9}] [expr {$app / 4.0}]]
}
close $fh
if {[llength $jobs] != 16} { puts stderr "fit.tcl: [llength $jobs] jobs, not 16"; exit 1 }

# ---- the drawn array: taps and widths (its sized section)
if {[catch {varcost::drawn_units} units]} { puts stderr "fit.tcl: $units"; exit 1 }
lassign $units taps widths

# ---- linear least squares: rows {a_1 .. a_n y}, returns x (n of them)
proc lsq {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    set m {}; set b {}
    for {set p 0} {$p < $n} {incr p} {
        set mr {}
        for {set q 0} {$q < $n} {incr q} {
            set t 0.0
            foreach r $rows { set t [expr {$t + [lindex $r $p] * [lindex $r $q]}] }
            lappend mr $t
        }
        lappend m $mr
        set t 0.0
        foreach r $rows { set t [expr {$t + [lindex $r $p] * [lindex $r end]}] }
        lappend b $t
    }
    # Gauss with partial pivoting
    for {set p 0} {$p < $n} {incr p} {
        set piv $p
        for {set r [expr {$p + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $m $r $p]) > abs([lindex $m $piv $p])} { set piv $r }
        }
        if {$piv != $p} {
            set t [lindex $m $p]; lset m $p [lindex $m $piv]; lset m $piv $t
            set t [lindex $b $p]; lset b $p [lindex $b $piv]; lset b $piv $t
        }
        if {[lindex $m $p $p] == 0} { error "singular fit" }
        for {set r [expr {$p + 1}]} {$r < $n} {incr r} {
            set g [expr {[lindex $m $r $p] / [lindex $m $p $p]}]
            for {set q $p} {$q < $n} {incr q} {
                lset m $r $q [expr {[lindex $m $r $q] - $g * [lindex $m $p $q]}]
            }
            lset b $r [expr {[lindex $b $r] - $g * [lindex $b $p]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set p [expr {$n - 1}]} {$p >= 0} {incr p -1} {
        set t [lindex $b $p]
        for {set q [expr {$p + 1}]} {$q < $n} {incr q} { set t [expr {$t - [lindex $m $p $q] * [lindex $x $q]}] }
        lset x $p [expr {$t / [lindex $m $p $p]}]
    }
    return $x
}

# ---- the swing: A = a0 + a1 code + a2 VCTRL on jobs 0-9
set rows {}
foreach job [lrange $jobs 0 9] {
    lassign $job c v f a
    lappend rows [list 1.0 $c $v $a]
}
if {[catch {lsq $rows} sw]} { puts stderr "fit.tcl: swing: $sw"; exit 1 }
lassign $sw a0 a1 a2
proc swing {c v} { global a0 a1 a2; expr {$a0 + $a1 * $c + $a2 * $v} }

# ---- the law: S_i on the model's grid, VCTRL 0 .. 1.6 V (the C-V
# tables' span) x the swing over codes 0-7 and that span
foreach well [varcost::wells] {
    varcost::load_csv $corner [file join $cvdir [settings::cv_name $corner $well].csv] $well
}
set v0 0.0; set dv 0.05; set ng 33
set alo Inf; set ahi -Inf
foreach c {0 7} { foreach v {0.0 1.6} {
    set alo [expr {min($alo, [swing $c $v])}]; set ahi [expr {max($ahi, [swing $c $v])}]
} }
set na 5
set da [expr {($ahi - $alo + 0.02) / ($na - 1)}]
set ag0 [expr {$alo - 0.01}]
if {!($ag0 > 0 && $da > 0)} { puts stderr "fit.tcl: swing $alo .. $ahi V is not a swing"; exit 1 }
set s {}
for {set i 0} {$i < $settings::N} {incr i} {
    set row {}
    for {set j 0} {$j < $ng} {incr j} {
        set v [expr {$v0 + $j * $dv}]
        for {set m 0} {$m < $na} {incr m} {
            set su [lindex [varcost::unit_series $corner [lindex $taps $i] $v [settings::well $i] \
                [expr {$ag0 + $m * $da}]] 1]
            lappend row [expr {[lindex $widths $i] / $settings::wu * $su}]
        }
    }
    lappend s $row
}
# C_var at (code, VCTRL) as the model computes it: bilinear in VCTRL and A
proc cvar {c v} {
    global s v0 dv ng ag0 da na
    set x [expr {($v - $v0) / $dv}]
    set j [expr {min(int(floor($x)), $ng - 2)}]; set fx [expr {$x - $j}]
    set y [expr {([swing $c $v] - $ag0) / $da}]
    set m [expr {max(0, min(int(floor($y)), $na - 2))}]; set fy [expr {$y - $m}]
    set sum 0.0
    foreach row $s {
        set s00 [lindex $row [expr {$j * $na + $m}]]
        set s01 [lindex $row [expr {$j * $na + $m + 1}]]
        set s10 [lindex $row [expr {($j + 1) * $na + $m}]]
        set s11 [lindex $row [expr {($j + 1) * $na + $m + 1}]]
        set sum [expr {$sum + (1 - $fx) * ((1 - $fy) * $s00 + $fy * $s01) + $fx * ((1 - $fy) * $s10 + $fy * $s11)}]
    }
    expr {0.5 * $sum}
}

# ---- C_fix, C_lsb, k on jobs 0-9 (in pF: columns of one size)
set L $settings::L_tank
set twopi [expr {2 * acos(-1)}]
set rows {}
foreach job [lrange $jobs 0 9] {
    lassign $job c v f
    lappend rows [list 1.0 $c [expr {1e12 * [cvar $c $v]}] [expr {1e12 / (($twopi * $f) ** 2 * $L)}]]
}
if {[catch {lsq $rows} x]} { puts stderr "fit.tcl: $x"; exit 1 }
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
puts $fh "# f = 1/(2 pi sqrt(l (c_fix + c_lsb code + k c_var(VCTRL, A)))), F and H;"
puts $fh "# A = a0 + a1 code + a2 VCTRL, the tank's swing a side (V);"
puts $fh "# c_var = 1/2 sum of the units' series capacitance, on the grids below"
puts $fh "corner $corner"
puts $fh [format "l %.6e" $L]
puts $fh [format "c_fix %.9e" $cfix]
puts $fh [format "c_lsb %.9e" $clsb]
puts $fh [format "k %.9f" $k]
puts $fh [format "swing %.6f %.6f %.6f" $a0 $a1 $a2]
puts $fh "# grid: first VCTRL (V), step (V), points; agrid: the same for A"
puts $fh [format "grid %.3f %.3f %d" $v0 $dv $ng]
puts $fh [format "agrid %.6f %.6f %d" $ag0 $da $na]
puts $fh "# unit I J M S: unit I's series capacitance (F, one side) at VCTRL"
puts $fh "# point J and swing point M"
for {set i 0} {$i < $settings::N} {incr i} {
    for {set j 0} {$j < $ng} {incr j} {
        for {set m 0} {$m < $na} {incr m} {
            puts $fh [format "unit %d %d %d %.6e" $i $j $m [lindex $s $i [expr {$j * $na + $m}]]]
        }
    }
}
close $fh
set fh [open $pointsfile w]
foreach job $jobs { puts $fh "[lindex $job 0] [lindex $job 1]" }
close $fh
puts [format "fit at %s: C_fix %.4f pF, C_lsb %.4f pF, k %.4f; swing %.4f %+.4f code %+.4f VCTRL (V)" \
    $corner [expr {$cfix * 1e12}] [expr {$clsb * 1e12}] $k $a0 $a1 $a2]
