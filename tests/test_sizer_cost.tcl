# ----------------------------------------------------------------------
# tests/test_sizer_cost.tcl: cases of the varactor cost and make size
# ----------------------------------------------------------------------
# Cases of sizer/cost.tcl, sizer/settings.tcl, sizer/array_netlist.tcl and
# sizer/size.tcl. No ngspice: the cost runs on a synthetic C-V table that
# the case writes (varcost::load_csv), never on the kit's sweep. A missing
# file of the code under test fails the case (`need`), never skips it.

# a scratch folder for this file's cases, removed at the end
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                 sizer-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# A smooth inversion-mode C-V table in the form of sim/cv_unit.sp's output
# (vg_v,vctrl_v,c_ff; gate fastest): a unit of W_u = 10 um whose C rises from
# 6 to 28 fF as VCTRL passes the gate bias plus 0.45 V. Returns the file.
proc synthetic_cv {file} {
    set fh [open $file w]
    puts $fh "vg_v,vctrl_v,c_ff"
    for {set j 0} {$j <= 32} {incr j} {
        set vc [expr {0.05 * $j}]
        for {set k 0} {$k <= 44} {incr k} {
            set vg [expr {-0.5 + 0.05 * $k}]
            set c [expr {6.0 + 22.0 / (1.0 + exp(-($vc - $vg - 0.45) / 0.1))}]
            puts $fh [format "%.3f,%.3f,%.6f" $vg $vc $c]
        }
    }
    close $fh
    return $file
}

# load the cost with the synthetic table at tt on a coarse tap grid (quick)
proc load_cost {} {
    need sizer/settings.tcl
    need sizer/cost.tcl
    if {![namespace exists ::varcost] || [info commands ::varcost::cost] eq ""} {
        source sizer/cost.tcl
    }
    foreach p {load_csv tabulate taps segments cost bounds terms} {
        if {[info commands ::varcost::$p] eq ""} {
            error "sizer/cost.tcl has no proc varcost::$p"
        }
    }
    if {![info exists ::varcost::ser(tt)]} {
        set ::varcost::tgrid_step 0.02
        # every n-well table the array uses (varcost::wells, when it has one)
        set wells [expr {[info commands ::varcost::wells] ne "" ? [varcost::wells] : "vdd"}]
        foreach well $wells {
            set f [synthetic_cv [file join $::scratch cv_${well}_tt.csv]]
            if {$well eq "vdd"} {
                varcost::load_csv tt $f
                varcost::tabulate tt
            } else {
                varcost::load_csv tt $f $well
                varcost::tabulate tt $well
            }
        }
    }
}

# TAPS from unit V0 on rise from 0 V by at least the floor gap
proc floor_apart {taps v0 what} {
    set floor [settings::floor_gap]
    set prev 0.0
    foreach t [lrange $taps $v0 end] {
        check {$t - $prev >= $floor - 1e-12} "$what: taps {$taps} closer than the floor $floor"
        set prev $t
    }
}

# R4(e): clamped offsets land equal; the cost's gaps keep them a floor apart
case "the varactor cost's offsets respect the floor when the swarm pushes them equal" {
    load_cost
    set N $settings::N
    set G [varcost::ngaps]
    # with unit 0's tap on VSS it sits at exactly 0 V, the others a floor up
    set v0 [expr {$settings::tap0_vss ? 1 : 0}]
    check {$G == $N - $v0} "[varcost::ngaps] gaps for N = $N, tap0_vss $v0"
    set floor [settings::floor_gap]
    check {$floor > 0} "floor gap $floor V"
    # every gap's lower bound is the floor (the swarm clamps there: equal gaps)
    set b [varcost::bounds]
    check {[llength $b] == $G + $N} "[llength $b] bounds for N = $N"
    foreach g [lrange $b 0 [expr {$G - 1}]] {
        check {abs([lindex $g 1] - $floor) < 1e-12} "gap bound {$g}: lower bound is not the floor $floor"
    }
    # gaps pushed to 0, below the floor, or all equal at the floor: taps
    # still rise by at least the floor, and every segment can be drawn
    foreach gaps [list [lrepeat $G 0.0] [lrepeat $G -0.3] [lrepeat $G $floor] \
                       [lrepeat $G [expr {$floor / 2}]]] {
        set taps [varcost::taps $gaps]
        check {[llength $taps] == $N} "gaps {$gaps}: [llength $taps] taps"
        if {$v0} { check {[lindex $taps 0] == 0} "unit 0's tap [lindex $taps 0] V, not VSS" }
        floor_apart $taps $v0 "gaps {$gaps}"
        set x [concat $gaps [lrepeat $N 20.0]]
        set c [varcost::cost tt $x]
        check {[string is double -strict $c] && $c == $c && $c < Inf} "gaps {$gaps}: cost '$c' is not finite"
        if {[info commands ::arraynet::sizes] eq "" && [file exists sizer/array_netlist.tcl]} {
            source sizer/array_netlist.tcl
        }
        need sizer/array_netlist.tcl
        set s [arraynet::sizes $taps [lrepeat $N 20.0]]
        foreach seg [dict get $s segs] {
            check {[dict get $seg l] >= $settings::res_lmin - 1e-9} "a ladder segment of [dict get $seg l] um"
        }
    }
    # a swarm on the cost never hands it taps closer than the floor
    set ::seen {}
    proc watched {x} {
        lappend ::seen [varcost::taps [lrange $x 0 [expr {[varcost::ngaps] - 1}]]]
        varcost::cost tt $x
    }
    source sizer/ebpso.tcl
    set r [ebpso::minimize watched [varcost::bounds] {-population 8 -iterations 6 -seed 2}]
    foreach taps $::seen { floor_apart $taps $v0 "the swarm" }
    check {[string is double -strict [dict get $r cost]] && [dict get $r cost] < Inf} "swarm cost [dict get $r cost]"
}

# a wrong corner name is refused: by the cost, and by make size (exit 2)
case "an unknown corner nokit is refused" {
    load_cost
    check_error {varcost::prepare nokit} *nokit*
    check_error {varcost::sweep nokit} *nokit*
    need sizer/size.tcl
    # make size on a copy of the netlist: refused before anything is written
    set copy [file join $::scratch refuse.spice]
    file copy -force spice/vco_varactor_array.spice $copy
    set before [file mtime $copy]
    set fh [open $copy r]; set text0 [read $fh]; close $fh
    set bad [catch {exec [info nameofexecutable] sizer/size.tcl nokit $copy 2>@1} msg opts]
    check {$bad} "size.tcl accepted the corner nokit: $msg"
    set code [lindex [dict get $opts -errorcode] end]
    check {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && $code == 2} "size.tcl nokit exited with [dict get $opts -errorcode], not 2"
    check {[string match *nokit* $msg]} "the refusal does not name the corner: $msg"
    set fh [open $copy r]; set text1 [read $fh]; close $fh
    check {$text0 eq $text1} "size.tcl nokit changed the netlist"
}

# make size writes through arraynet::replace: only the lines between the markers
case "make size rewrites only the marked lines" {
    need sizer/array_netlist.tcl
    need spice/vco_varactor_array.spice
    need sizer/size.tcl
    source sizer/array_netlist.tcl
    # size.tcl writes with these two procs
    set fh [open sizer/size.tcl r]; set sz [read $fh]; close $fh
    check {[string match {*arraynet::replace $netlist*} $sz]} "size.tcl does not write through arraynet::replace"
    check {[string match {*arraynet::lines*} $sz]} "size.tcl does not build its lines with arraynet::lines"

    set copy [file join $::scratch array.spice]
    file copy -force spice/vco_varactor_array.spice $copy
    set fh [open $copy r]; set old [split [read $fh] \n]; close $fh
    lassign [arraynet::markers $copy] b e
    set N $settings::N
    set v0 [expr {$settings::tap0_vss ? 1 : 0}]
    set taps {}; for {set i [expr {1 - $v0}]} {$i <= $N - $v0} {incr i} { lappend taps [expr {0.15 * $i}] }
    set new [arraynet::lines $taps [lrepeat $N 24.0] "sizes of the test"]
    arraynet::replace $copy $new
    set fh [open $copy r]; set got [split [read $fh] \n]; close $fh
    # the lines up to and with the begin marker, and from the end marker on
    check {[lrange $got 0 $b] eq [lrange $old 0 $b]} "lines before the begin marker changed"
    set tail_old [lrange $old $e end]
    set tail_got [lrange $got end-[expr {[llength $tail_old] - 1}] end]
    check {$tail_got eq $tail_old} "lines after the end marker changed"
    check {[lrange $got [expr {$b + 1}] end-[llength $tail_old]] eq $new} "the marked section is not the new lines"
    check {[llength $got] == [llength $old] - ($e - $b - 1) + [llength $new]} "line count [llength $got]"
    # written twice: the same file (nothing accumulates outside the markers)
    arraynet::replace $copy $new
    set fh [open $copy r]; set again [split [read $fh] \n]; close $fh
    check {$again eq $got} "a second write changed the file"
    # a missing or doubled marker is refused, and the file is left alone
    set bad [file join $::scratch nomarker.spice]
    set fh [open $bad w]; puts -nonewline $fh [join [lreplace $old $e $e] \n]; close $fh
    check_error {arraynet::replace $bad $new} *marker*
    set fh [open $bad r]; set t [read $fh]; close $fh
    check {$t eq [join [lreplace $old $e $e] \n]} "a refused write changed the file"
    set two [file join $::scratch twomarkers.spice]
    set fh [open $two w]; puts -nonewline $fh [join [linsert $old $b [lindex $old $b]] \n]; close $fh
    check_error {arraynet::replace $two $new} *marker*
}

# unit 0's tap on VSS (settings::tap0_vss): R_b to VSS, no segment under it
case "tap0_vss: unit 0's R_b on VSS, the ladder from VSS to t1, other taps refused" {
    need sizer/array_netlist.tcl
    source sizer/array_netlist.tcl
    set keep $settings::tap0_vss
    set settings::tap0_vss 1
    set N $settings::N
    set taps [list 0.0]; for {set i 1} {$i < $N} {incr i} { lappend taps [expr {0.15 * $i}] }
    set lines [arraynet::lines $taps [lrepeat $N 24.0] "test"]
    check {[lsearch -glob $lines "XRBP0 gp0 VSS VSS *"] >= 0} "unit 0's R_b does not return to VSS"
    check {[lsearch -glob $lines "XRL0 *"] < 0} "a ladder segment under unit 0"
    check {[lsearch -glob $lines "XRL1 VSS t1 VSS *"] >= 0} "the ladder does not start at VSS to t1"
    check {[lsearch -regexp [lsearch -all -inline -not -glob $lines {[*]*}] {\mt0\M}] < 0} "a node t0 is left"
    check {[lsearch -glob $lines "XRL$N t[expr {$N - 1}] VREF VSS *"] >= 0} "the ladder does not end at VREF"
    set s [arraynet::sizes $taps [lrepeat $N 24.0]]
    check {[lindex [dict get $s taps] 0] == 0} "realised tap 0 [lindex [dict get $s taps] 0]"
    check {[llength [dict get $s taps]] == $N && [llength [dict get $s segs]] == $N} "taps or segments miscounted"
    # unit 0 off VSS while tap0_vss is set: refused
    check_error {arraynet::sizes [lreplace $taps 0 0 0.03] [lrepeat $N 24.0]} *tap0_vss*
    set settings::tap0_vss $keep
}

file delete -force $scratch
