# ----------------------------------------------------------------------
# sizer/cost.tcl: varactor array cost for EB-PSO
# ----------------------------------------------------------------------
# The varactor array's cost (the architecture, section "Sizer"; finding
# R4): the KVCO ratio over the 12 steps of 0.1 V, plus range and ladder
# penalties, from the unit's C-V table. Definitions only: ngspice runs only
# in varcost::sweep. Each equation stands beside the proc that computes it.
#
#   varcost::prepare CORNER|all           C-V sweeps (sim/cv.sh), S_u tables
#   varcost::cost CORNER|all X            X: gaps, then widths (the worst corner)
#   varcost::bounds                       BOUNDS for ebpso::minimize
#   varcost::evaluate CORNER TAPS WIDTHS  the cost's terms for given sizes
#   varcost::accumulation CORNER TAP ?VC? well-on-VCTRL unit above VCTRL
# Without ngspice (tests): varcost::load_csv CORNER FILE ?WELL?, then
# varcost::tabulate CORNER ?WELL?, for each well of varcost::wells.

namespace eval varcost {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # tables by key (varcost::key): CORNER, CORNER/wellvc or CORNER/hvt
    # tab(KEY): C-V grid, dict vg0 dvg ng vc0 dvc nc c (F, index jc*ng+kg)
    variable tab
    # ser(KEY): S_u on the tap grid, dict v0 dv nv rows (a row a control)
    variable ser
    variable tgrid_step 0.005  ;# tap grid (V): 5 mV, interpolated
    variable nint 32           ;# points of the C_eff integral (midpoint rule)
    variable fixiter 3         ;# fixed-point passes for a_i
    variable cfix_of           ;# C_fix by corner (varcost::cfix)
}

source [file join $varcost::root sizer settings.tcl]

# a finite number? (x - x fails in Tcl for NaN and +-Inf)
proc varcost::finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {$v - $v}}]}
}

# ---- the C-V table ------------------------------------------------------------

# a table's key: corner and unit kind (vdd, vctrl, hvt)
proc varcost::key {corner {well vdd}} {
    settings::by_well $well $corner $corner/wellvc $corner/hvt
}

# read a table written by sim/cv_unit.sp (vg_v,vctrl_v,c_ff; vg fastest) into
# tab(KEY) (KEY: CORNER for WELL vdd, CORNER/wellvc for vctrl); errors on a
# malformed or irregular table
proc varcost::load_csv {corner file {well vdd}} {
    variable tab
    set corner [key $corner $well]
    set fh [open $file r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[string trim [lindex $lines 0]] ne "vg_v,vctrl_v,c_ff"} {
        error "varcost: $file is not a C-V table (header '[lindex $lines 0]')"
    }
    set vgs {}; set vcs {}; set cs {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] vg vc c
        foreach v [list $vg $vc $c] {
            if {![finite $v]} {
                error "varcost: $file has a non-numeric or non-finite entry: '$line'"
            }
        }
        lappend vgs $vg; lappend vcs $vc; lappend cs [expr {$c * 1e-15}]
    }
    # the gate runs fastest: ng points until the control first changes
    set vc0 [lindex $vcs 0]
    set ng [lsearch -exact -not $vcs $vc0]
    if {$ng < 2} { error "varcost: $file has fewer than two gate points" }
    set n [llength $cs]
    if {$n % $ng != 0} { error "varcost: $file is not a full grid ($n points, $ng a row)" }
    set nc [expr {$n / $ng}]
    set vg0 [lindex $vgs 0]
    set dvg [expr {([lindex $vgs [expr {$ng - 1}]] - $vg0) / ($ng - 1)}]
    set dvc [expr {([lindex $vcs end] - $vc0) / max($nc - 1, 1)}]
    # regular grid check
    for {set j 0} {$j < $nc} {incr j} {
        for {set k 0} {$k < $ng} {incr k} {
            set i [expr {$j * $ng + $k}]
            if {abs([lindex $vgs $i] - ($vg0 + $k * $dvg)) > 1e-6
                    || abs([lindex $vcs $i] - ($vc0 + $j * $dvc)) > 1e-6} {
                error "varcost: $file is not a regular grid at line [expr {$i + 2}]"
            }
        }
    }
    set tab($corner) [dict create vg0 $vg0 dvg $dvg ng $ng vc0 $vc0 dvc $dvc nc $nc c $cs]
    return $tab($corner)
}

# run the unit's C-V sweep at CORNER with its n-well on WELL (sim/cv.sh, one
# ngspice process) unless the table is already in memory; DIR keeps the table
# (default: build/size)
proc varcost::sweep {corner {dir ""} {well vdd}} {
    variable tab; variable root
    set k [key $corner $well]
    if {[info exists tab($k)]} { return $tab($k) }
    if {$corner ni $settings::corners} {
        error "varcost: unknown corner '$corner' (known: $settings::corners)"
    }
    if {$dir eq ""} { set dir [file join $root build size] }
    file mkdir $dir
    set cvwell [expr {$well eq "hvt" ? "vdd" : $well}]
    if {[catch {exec [file join $root sim cv.sh] $corner [settings::flavour_of $well] $dir $cvwell 2>@1} msg]} {
        error "varcost: the C-V sweep at $corner ([settings::device_of $well], n-well on [settings::body_of $well]) failed: $msg"
    }
    load_csv $corner [file join $dir [settings::cv_name $corner $well].csv] $well
}

# grid cell of v on v0 + i dv (i = 0 .. n-1), clamped: {i fraction}
proc varcost::cell {v v0 dv n} {
    set x [expr {($v - $v0) / $dv}]
    if {$x < 0} { set x 0.0 } elseif {$x > $n - 1} { set x [expr {$n - 1.0}] }
    set i [expr {min(int($x), $n - 2)}]
    list $i [expr {$x - $i}]
}

# C(vg, vc): the unit's small-signal gate C (F) of the 2-D sweep, gate
# bias x VCTRL (n-well on VCTRL: the gate above VCTRL too); bilinear,
# clamped at the edges (CORNER: a table's key, varcost::key)
proc varcost::cv {corner vg vc} {
    variable tab
    if {![info exists tab($corner)]} {
        error "varcost: no C-V table '$corner': load or sweep it first"
    }
    dict with tab($corner) {}
    lassign [cell $vg $vg0 $dvg $ng] k fx
    lassign [cell $vc $vc0 $dvc $nc] j fy
    set i [expr {$j * $ng + $k}]
    set c00 [lindex $c $i]; set c01 [lindex $c [expr {$i + 1}]]
    set c10 [lindex $c [expr {$i + $ng}]]; set c11 [lindex $c [expr {$i + $ng + 1}]]
    expr {(1 - $fy) * ((1 - $fx) * $c00 + $fx * $c01) + $fy * ((1 - $fx) * $c10 + $fx * $c11)}
}

# first-harmonic C under a gate swing a, midpoint rule of nint points
# (exact for a = 0: (2/n) sum sin^2 = 1):
#   C_eff = (2/pi) Int_0^pi C(v + a cos t, vc) sin^2 t dt
proc varcost::ceff {corner v vc a} {
    variable nint
    set s 0.0
    set pi [expr {acos(-1)}]
    for {set m 0} {$m < $nint} {incr m} {
        set t [expr {($m + 0.5) * $pi / $nint}]
        set st [expr {sin($t)}]
        set s [expr {$s + [cv $corner [expr {$v + $a * cos($t)}] $vc] * $st * $st}]
    }
    expr {2.0 * $s / $nint}
}

# the unit (W_u, n-well on WELL) at tap v, control vc:
#   Cc = cc_ratio Cmax(well) W_u mim_scale(corner)
#   a  = A Cc/(Cc + C_eff(a)), fixed point; A = settings::amp, or the
#        tank swing a side given (the model's fit)
#   S  = Cc C_eff/(Cc + C_eff), the series capacitance
# returns {C_eff S a}
proc varcost::unit_series {corner v vc {well vdd} {A ""}} {
    variable fixiter
    set k [key $corner $well]
    set cc [expr {$settings::cc_ratio * [settings::cmax_of $well] * $settings::wu
                  * [dict get $settings::mim_scale $corner]}]
    if {$A eq ""} { set A [settings::amp $corner $vc] }
    set a [expr {$A * $settings::cc_ratio / ($settings::cc_ratio + 1.0)}]
    for {set it 0} {$it < $fixiter} {incr it} {
        set c [ceff $k $v $vc $a]
        set a [expr {$A * $cc / ($cc + $c)}]
    }
    set c [ceff $k $v $vc $a]
    list $c [expr {$cc * $c / ($cc + $c)}] $a
}

# The accumulation side of a unit with its n-well on VCTRL, tap TAP, control
# VC (default settings::vctrl_lo): its own swing a (as unit_series), the
# gate's peak above VCTRL (TAP + a - VC, V), the share of the cycle that the
# gate spends above VCTRL, the small-signal C per W_u there (at the peak),
# C_eff (F per W_u) and C_eff with the table's C above VCTRL held at its
# value at gate = VCTRL (the accumulation side's change left out).
# Returns a dict: a above frac c_peak ceff ceff_noacc
proc varcost::accumulation {corner tap {vc ""}} {
    variable nint
    if {$vc eq ""} { set vc $settings::vctrl_lo }
    set k [key $corner vctrl]
    lassign [unit_series $corner $tap $vc vctrl] ce s a
    set pi [expr {acos(-1)}]
    set c_at_vc [cv $k $vc $vc]
    set s0 0.0
    for {set m 0} {$m < $nint} {incr m} {
        set t [expr {($m + 0.5) * $pi / $nint}]
        set st [expr {sin($t)}]
        set vg [expr {$tap + $a * cos($t)}]
        set c [expr {$vg > $vc ? $c_at_vc : [cv $k $vg $vc]}]
        set s0 [expr {$s0 + $c * $st * $st}]
    }
    set above [expr {$tap + $a - $vc}]
    # the gate is above VCTRL while cos(t) > (vc - tap)/a
    set u [expr {($vc - $tap) / $a}]
    set frac [expr {$u >= 1 ? 0.0 : ($u <= -1 ? 1.0 : acos($u) / $pi)}]
    dict create a $a above $above frac $frac c_peak [cv $k [expr {$tap + $a}] $vc] \
        ceff $ce ceff_noacc [expr {2.0 * $s0 / $nint}]
}

# the control points 0.3 .. 1.5 V
proc varcost::vctrl_points {} {
    set n [expr {round(($settings::vctrl_hi - $settings::vctrl_lo) / $settings::vctrl_step)}]
    set pts {}
    for {set j 0} {$j <= $n} {incr j} {
        lappend pts [expr {$settings::vctrl_lo + $j * $settings::vctrl_step}]
    }
    return $pts
}

# S_u over taps 0 .. VREF at each control point. Cc_i and C_i both scale
# with W_i, so unit i's series C is (W_i/W_u) S_u(t_i, vc): tabulated once,
# interpolated by each cost call
proc varcost::tabulate {corner {well vdd}} {
    variable ser; variable tgrid_step
    set nv [expr {int(round($settings::VREF / $tgrid_step)) + 1}]
    set rows {}
    foreach vc [vctrl_points] {
        set row {}
        for {set k 0} {$k < $nv} {incr k} {
            lappend row [lindex [unit_series $corner [expr {$k * $tgrid_step}] $vc $well] 1]
        }
        lappend rows $row
    }
    set ser([key $corner $well]) [dict create v0 0.0 dv $tgrid_step nv $nv rows $rows]
}

# the unit kinds the array uses: vdd, vctrl if settings::well_vctrl > 0,
# hvt if settings::hvt_top > 0
proc varcost::wells {} {
    set w vdd
    if {$settings::well_vctrl > 0} { lappend w vctrl }
    if {$settings::hvt_top > 0} { lappend w hvt }
    return $w
}

# sweep (if needed) and tabulate one corner, or every corner for "all", for
# each well the array uses
proc varcost::prepare {corner {dir ""}} {
    variable ser
    set list [expr {$corner eq "all" ? $settings::corners : [list $corner]}]
    foreach c $list {
        if {$c ni $settings::corners} {
            error "varcost: unknown corner '$c' (known: $settings::corners all)"
        }
        foreach well [wells] {
            if {![info exists ser([key $c $well])]} {
                sweep $c $dir $well
                tabulate $c $well
            }
        }
    }
}

# C_fix at CORNER (F): the mean over the tank's controls of 1/(w^2 L), w
# from settings::tank_f, less C_var,diff of settings::tank_array there (the
# array of those runs, each unit with its own Cc and swing); kept per corner
proc varcost::cfix {corner} {
    variable cfix_of
    if {[info exists cfix_of($corner)]} { return $cfix_of($corner) }
    if {![dict exists $settings::tank_f $corner]} {
        error "varcost: no tank frequency at corner '$corner' (settings::tank_f)"
    }
    set twopi [expr {2 * acos(-1)}]
    set taps [dict get $settings::tank_array taps]
    set widths [dict get $settings::tank_array widths]
    set sum 0.0
    foreach vc $settings::tank_vc f [dict get $settings::tank_f $corner] {
        set cvar 0.0; set i 0
        foreach t $taps w $widths {
            set s [lindex [unit_series $corner $t $vc [settings::well $i]] 1]
            set cvar [expr {$cvar + 0.5 * $w / $settings::wu * $s}]
            incr i
        }
        set sum [expr {$sum + 1.0 / (($twopi * $f * 1e9) ** 2 * $settings::L_tank) - $cvar}]
    }
    set cfix_of($corner) [expr {$sum / [llength $settings::tank_vc]}]
}

# ---- the sizes ------------------------------------------------------------

# the written array's taps (V) and widths (um), from NETLIST's sized
# section ("* unit i: tap ..." lines; default the array's own file);
# errors on units out of order or not settings::N of them
proc varcost::drawn_units {{netlist ""}} {
    variable root
    if {$netlist eq ""} { set netlist [file join $root spice vco_varactor_array.spice] }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set taps {}; set widths {}
    foreach line [split $text \n] {
        if {[regexp {^\* unit (\d+): tap t\d+ = ([0-9.]+) V, W = (\d+) x ([0-9.]+) um} $line -> i t nf wf]} {
            if {$i != [llength $taps]} { error "varcost: unit $i out of order in $netlist" }
            lappend taps $t; lappend widths [expr {$nf * $wf}]
        }
    }
    if {[llength $taps] != $settings::N} {
        error "varcost: found [llength $taps] units in $netlist, not $settings::N"
    }
    list $taps $widths
}

# the number of gap variables: N, or N - 1 with unit 0's tap on VSS
# (settings::tap0_vss)
proc varcost::ngaps {} {
    expr {$settings::N - ($settings::tap0_vss ? 1 : 0)}
}

# taps from gaps: t_i = sum of the gaps up to unit i, each gap raised to the
# floor; with settings::tap0_vss, t_0 = 0 (VSS) and the gaps start at unit 1
proc varcost::taps {gaps} {
    set floor [settings::floor_gap]
    set t 0.0
    set taps [expr {$settings::tap0_vss ? {0.0} : {}}]
    foreach g $gaps {
        set t [expr {$t + max($g, $floor)}]
        lappend taps $t
    }
    return $taps
}

# ladder segment voltages: VSS-t0, t0-t1, ..., t_N-1-VREF
proc varcost::segments {taps} {
    set prev 0.0; set segs {}
    foreach t $taps { lappend segs [expr {$t - $prev}]; set prev $t }
    lappend segs [expr {$settings::VREF - $prev}]
    return $segs
}

# one unit's series capacitance (F, one side) at each control point: tap t
# (V), width w (um), n-well on WELL
proc varcost::unit_caps {corner t w {well vdd}} {
    variable ser
    set k [key $corner $well]
    if {![info exists ser($k)]} {
        if {$well eq "vdd"} {
            error "varcost: no capacitance table at corner '$corner': call varcost::prepare $corner first"
        }
        if {$well eq "hvt"} {
            error "varcost: no pfet_01v8 capacitance table at corner '$corner' (settings::hvt_top = $settings::hvt_top): call varcost::prepare $corner, or varcost::load_csv $corner FILE hvt and varcost::tabulate $corner hvt"
        }
        error "varcost: no capacitance table with the n-well on VCTRL at corner '$corner' (settings::well_vctrl = $settings::well_vctrl): call varcost::prepare $corner, or varcost::load_csv $corner FILE vctrl and varcost::tabulate $corner vctrl"
    }
    dict with ser($k) {}
    lassign [cell $t $v0 $dv $nv] j fx
    set out {}
    foreach row $rows {
        set s [expr {(1 - $fx) * [lindex $row $j] + $fx * [lindex $row [expr {$j + 1}]]}]
        lappend out [expr {$w / $settings::wu * $s}]
    }
    return $out
}

# frequencies (Hz) at the control points for taps and widths (um); unit i
# takes its well's table (settings::well)
#   C_var,diff = 1/2 sum_i (W_i/W_u) S_u(t_i, vc)   (one side, halved)
#   f = 1/(2 pi sqrt(L (C_fix + C_var,diff)))
proc varcost::freqs {corner taps widths} {
    set twopi [expr {2 * acos(-1)}]
    set cfix [cfix $corner]
    set sum {}
    set i 0
    foreach t $taps w $widths {
        set cs [unit_caps $corner $t $w [settings::well $i]]
        if {$i == 0} { set sum $cs } else { set sum [lmap a $sum b $cs {expr {$a + $b}}] }
        incr i
    }
    set fs {}
    foreach c $sum {
        set cvar [expr {0.5 * $c}]
        lappend fs [expr {1.0 / ($twopi * sqrt($settings::L_tank * ($cfix + $cvar)))}]
    }
    return $fs
}

# KVCO (Hz/V) of each step
proc varcost::kvco {fs} {
    set ks {}
    foreach a [lrange $fs 0 end-1] b [lrange $fs 1 end] {
        lappend ks [expr {($b - $a) / $settings::vctrl_step}]
    }
    return $ks
}

# max/min |KVCO|; 99 if KVCO changes sign or is zero anywhere
proc varcost::ratio {fs} {
    set ks [kvco $fs]
    set neg 0; set pos 0; set mx 0.0; set mn Inf
    foreach k $ks {
        if {$k < 0} { incr neg } elseif {$k > 0} { incr pos } else { return 99.0 }
        set m [expr {abs($k)}]
        if {$m > $mx} { set mx $m }
        if {$m < $mn} { set mn $m }
    }
    if {$neg && $pos} { return 99.0 }
    expr {$mx / $mn}
}

# the terms of the cost at one corner for X (gaps, then widths):
# dict ratio range penalty cost freqs taps
proc varcost::terms {corner x} {
    set g [ngaps]
    set n [expr {$g + $settings::N}]
    if {[llength $x] != $n} { error "varcost: expected $n values, got [llength $x]" }
    evaluate $corner [taps [lrange $x 0 [expr {$g - 1}]]] [lrange $x $g end]
}

# the same for given taps (V) and widths (um), e.g. the drawn ones:
#   cost = ratio + range_weight (range_min - R)/range_min if R < range_min
#          + 100 + 100 (excess/V) if the last segment is under the floor
#   R = f(0.3 V) - f(1.5 V), the code's range
proc varcost::evaluate {corner taps widths} {
    set fs [freqs $corner $taps $widths]
    set r [ratio $fs]
    set range [expr {[lindex $fs 0] - [lindex $fs end]}]
    set pen 0.0
    if {$range < $settings::range_min} {
        set pen [expr {$settings::range_weight * ($settings::range_min - $range) / $settings::range_min}]
    }
    set last [lindex [segments $taps] end]
    set floor [settings::floor_gap]
    # 1e-9 V: rounding of sums, not a real shortfall
    if {$last < $floor - 1e-9} { set pen [expr {$pen + 100.0 + 100.0 * ($floor - $last)}] }
    dict create ratio $r range $range penalty $pen cost [expr {$r + $pen}] freqs $fs taps $taps
}

# the cost: one corner, or the worst of settings::corners for "all"
proc varcost::cost {corner x} {
    set list [expr {$corner eq "all" ? $settings::corners : [list $corner]}]
    set worst -Inf
    foreach c $list {
        # errors passed on; non-finite: +Inf
        set v [dict get [terms $c $x] cost]
        if {![finite $v]} { return Inf }
        if {$v > $worst} { set worst $v }
    }
    return $worst
}

# the BOUNDS list for ebpso::minimize: the gaps (gap<i>: from the tap below
# unit i, or from VSS, to unit i's), then N widths
proc varcost::bounds {} {
    set b {}
    set floor [settings::floor_gap]
    for {set i [expr {$settings::N - [ngaps]}]} {$i < $settings::N} {incr i} {
        lappend b [list gap$i $floor $settings::gap_hi]
    }
    for {set i 0} {$i < $settings::N} {incr i} { lappend b [list w$i $settings::w_lo $settings::w_hi] }
    return $b
}
