# ----------------------------------------------------------------------
# sizer/array_netlist.tcl: writer of the array's sized section
# ----------------------------------------------------------------------
# Writes vco_varactor_array's sized section, between its two marker lines,
# from taps (V) and unit widths (um). Definitions only.
#
#   arraynet::sizes TAPS WIDTHS         drawn sizes (5 nm grid), realised taps
#   arraynet::lines TAPS WIDTHS ?NOTE?  the section's lines
#   arraynet::markers FILE              the markers' line indices (checked)
#   arraynet::replace FILE LINES        LINES between FILE's markers, nothing
#                                       else changed

source [file join [file dirname [info script]] settings.tcl]

namespace eval arraynet {
    variable begin_marker "* --- begin sized section: written by make size (sizer/size.tcl); do not edit by hand ---"
    variable end_marker   "* --- end sized section ---"
}

# round up / to nearest on the 5 nm grid
proc arraynet::grid_up {x} { expr {ceil($x / 0.005 - 1e-6) * 0.005} }
proc arraynet::grid {x} { expr {round($x / 0.005) * 0.005} }
proc arraynet::fmt {x} { format %.3f $x }

# the mosfet's sizes for total width w, n-well on WELL (its finger width,
# settings::finger_of; at least two fingers, one a half of the layout's
# common-centroid row), diffusions 0.29 um as the kit draws them:
# dict nf wf w ad as pd ps
proc arraynet::mos {w {well vdd}} {
    set nf [expr {max(2, int(round($w / [settings::finger_of $well])))}]
    set wf [grid [expr {$w / $nf}]]
    set nd [expr {($nf + 1) / 2}]; set ns [expr {($nf + 2) / 2}]
    dict create nf $nf wf $wf w [expr {$nf * $wf}] \
        ad [expr {$nd * $wf * 0.29}] as [expr {$ns * $wf * 0.29}] \
        pd [expr {2 * $nd * ($wf + 0.29)}] ps [expr {2 * $ns * ($wf + 0.29)}]
}

# a square cap_mim_m3_1 of at least c farads: 2 fF/um2 over (s + 0.15)^2
proc arraynet::mim {c} {
    set s [grid_up [expr {sqrt($c / 2e-15) - 0.15}]]
    if {$s < 2.0} { set s 2.0 }
    if {$s > 30.0} { error "arraynet: Cc of [format %.3g $c] F needs a side of $s um, over the MIM's 30 um" }
    dict create side $s c [expr {2e-15 * ($s + 0.15) ** 2}]
}

# drawn sizes from taps and widths
proc arraynet::sizes {taps widths} {
    set N $settings::N
    if {[llength $taps] != $N || [llength $widths] != $N} {
        error "arraynet: need $N taps and $N widths, got [llength $taps] and [llength $widths]"
    }
    # unit 0's tap on VSS (settings::tap0_vss): exactly 0 V, no segment
    set vss $settings::tap0_vss
    if {$vss && [lindex $taps 0] != 0} {
        error "arraynet: settings::tap0_vss puts unit 0's tap on VSS, not at [lindex $taps 0] V"
    }
    set prev 0.0
    foreach t [lrange $taps $vss end] {
        if {$t <= $prev} { error "arraynet: taps must rise from above 0 V: {$taps}" }
        set prev $t
    }
    if {$prev >= $settings::VREF} { error "arraynet: the top tap $prev V is not below VREF" }
    set units {}
    set i 0
    foreach t $taps w $widths {
        set well [settings::well $i]
        set m [mos $w $well]
        set cc [mim [expr {$settings::cc_ratio * [settings::cmax_of $well] * [dict get $m w]}]]
        lappend units [dict merge $m [dict create tap $t cc_side [dict get $cc side] cc [dict get $cc c] well $well]]
        incr i
    }
    # ladder segments: each segment's resistance is its share of r_ladder
    set segs {}; set prev 0.0
    foreach t [concat [lrange $taps $vss end] $settings::VREF] {
        set r [expr {($t - $prev) / $settings::VREF * $settings::r_ladder}]
        set l [grid [settings::res_length $settings::ladder_w $r]]
        if {$l < $settings::res_lmin - 1e-9} {
            error "arraynet: ladder segment from [fmt $prev] to [fmt $t] V is [fmt $l] um, under the shortest drawable $settings::res_lmin um"
        }
        lappend segs [dict create l $l r [settings::res_high_po $settings::ladder_w $l]]
        set prev $t
    }
    # realised taps from the drawn lengths
    set rsum 0.0
    foreach s $segs { set rsum [expr {$rsum + [dict get $s r]}] }
    set acc 0.0; set rtaps [expr {$vss ? {0.0} : {}}]
    foreach s [lrange $segs 0 end-1] {
        set acc [expr {$acc + [dict get $s r]}]
        lappend rtaps [expr {$settings::VREF * $acc / $rsum}]
    }
    set rb_l [grid [settings::res_length $settings::rb_w $settings::r_b]]
    dict create units $units segs $segs taps $rtaps rb_l $rb_l \
        rb [settings::res_high_po $settings::rb_w $rb_l] r_ladder $rsum
}

# the sized section's lines (without the markers). Unit i, each side (P on
# OUTP, N on OUTN):
#   XV<side><i>   pfet: W_i in fingers of ~settings::finger_of its well,
#                 L = settings::lu, 0.29 um diffusions; source, drain on
#                 VCTRL; body on VDD, or VCTRL (settings::well); the
#                 top hvt_top units pfet_01v8, the others lvt
#   XC<side><i>   Cc: square cap_mim_m3_1 >= cc_ratio x its largest C
#   XRB<side><i>  R_b: res_high_po 0.35, settings::r_b, head counted; to tap
#                 t<i>, or VSS for unit 0 (settings::tap0_vss)
# Ladder XRL<k>, t(k-1) to t(k) (VSS below, VREF above): res_high_po of
# ladder_w, each length from its share of r_ladder, head counted
proc arraynet::lines {taps widths {note "sizes by hand"}} {
    set s [sizes $taps $widths]
    set rbw [string map {. p} [format %.2f $settings::rb_w]]
    set lw  [string map {. p} [format %.2f $settings::ladder_w]]
    set out {}
    lappend out "* $note"
    set nh $settings::hvt_top
    set lvt [expr {$settings::N - $nh}]
    set on [expr {$nh > 0 ? "$lvt units a side on $settings::device, $nh on [settings::device_of hvt]" \
                            : "$settings::N units a side on $settings::device"}]
    lappend out [format "* %s, L = %s um; Cc >= %.1f x the unit's Cmax (%.2f fF/um of W);" \
        $on $settings::lu $settings::cc_ratio [expr {$settings::cmax_per_um * 1e15}]]
    set nv $settings::well_vctrl
    if {$nv > 0} {
        set which [expr {$nv == 1 ? "unit 0" : "units 0-[expr {$nv - 1}]"}]
        lappend out [format "* n-well on VCTRL (body = source = drain): %s (Cmax %.2f fF/um of W); the others' on VDD" \
            $which [expr {$settings::cmax_per_um_wellvc * 1e15}]]
    } else {
        lappend out "* n-well on VDD: every unit"
    }
    lappend out [format "* R_b = %.0f Ohm (res_high_po %s um, head counted); ladder %.0f Ohm from VREF = %.2f V" \
        [dict get $s rb] $settings::rb_w [dict get $s r_ladder] $settings::VREF]
    set i 0
    foreach u [dict get $s units] rt [dict get $s taps] {
        dict with u {}
        set body [settings::body_of $well]
        set dev [settings::device_of $well]
        set kind [expr {$well eq "hvt" ? ", pfet_01v8" : ""}]
        lappend out [format "* unit %d: tap t%d = %.3f V, W = %d x %s um, Cc = %.1f fF (%s um square), n-well on %s%s" \
            $i $i $rt $nf [fmt $wf] [expr {$cc * 1e15}] [fmt $cc_side] $body $kind]
        set geo [format "w=%s l=%s nf=%d ad=%s as=%s pd=%s ps=%s" [fmt $w] $settings::lu $nf \
            [fmt $ad] [fmt $as] [fmt $pd] [fmt $ps]]
        foreach side {P N} g [list gp$i gn$i] {
            lappend out "XV$side$i VCTRL $g VCTRL $body $dev $geo"
        }
        foreach side {P N} tank {OUTP OUTN} g [list gp$i gn$i] {
            lappend out "XC$side$i $g $tank sky130_fd_pr__cap_mim_m3_1 w=[fmt $cc_side] l=[fmt $cc_side]"
        }
        set tn [expr {$i == 0 && $settings::tap0_vss ? "VSS" : "t$i"}]
        foreach side {P N} g [list gp$i gn$i] {
            lappend out "XRB$side$i $g $tn VSS sky130_fd_pr__res_high_po_$rbw l=[fmt [dict get $s rb_l]]"
        }
        incr i
    }
    lappend out "* ladder: segment k from t(k-1) (VSS for the lowest) to t(k) (VREF for k = N)"
    set k $settings::tap0_vss
    set nodes [list VSS]
    for {set j $k} {$j < $settings::N} {incr j} { lappend nodes t$j }
    lappend nodes VREF
    foreach seg [dict get $s segs] {
        set a [lindex $nodes [expr {$k - $settings::tap0_vss}]]
        set b [lindex $nodes [expr {$k - $settings::tap0_vss + 1}]]
        lappend out [format "XRL%d %s %s VSS sky130_fd_pr__res_high_po_%s l=%s" $k $a $b $lw [fmt [dict get $seg l]]]
        incr k
    }
    # the segments' resistances, as a comment after them
    set rs {}
    foreach seg [dict get $s segs] { lappend rs [format %.0f [dict get $seg r]] }
    lappend out "* ladder segments (Ohm, tt): [join $rs { }]"
    return $out
}

# the line indices {begin end} of the two markers in FILE's lines; an error
# if either is missing or doubled, or they are out of order
proc arraynet::markers {file} {
    variable begin_marker; variable end_marker
    set fh [open $file r]; set all [split [read $fh] \n]; close $fh
    set b [lsearch -all -exact $all $begin_marker]
    set e [lsearch -all -exact $all $end_marker]
    if {[llength $b] != 1 || [llength $e] != 1} {
        error "arraynet: $file needs each marker exactly once (begin [llength $b], end [llength $e])"
    }
    if {$e <= $b} { error "arraynet: in $file the end marker comes before the begin marker" }
    list [lindex $b 0] [lindex $e 0]
}

# replace the lines between the markers of FILE by LINES
proc arraynet::replace {file lines} {
    lassign [markers $file] b e
    set fh [open $file r]; set all [split [read $fh] \n]; close $fh
    set new [concat [lrange $all 0 $b] $lines [lrange $all $e end]]
    set tmp $file.tmp
    set fh [open $tmp w]; puts -nonewline $fh [join $new \n]; close $fh
    file rename -force $tmp $file
}
