# ----------------------------------------------------------------------
# part_passive: varactor array, band bank and their placement
# ----------------------------------------------------------------------
# Magic Tcl, um, tank axis x = 0 (OUTP side x < 0). Sourced by the core's
# script, which calls place_passive with vco_core in edit. Sizes from
# spice/vco_varactor_array.spice (sized section) and spice/vco_band_bank.spice;
# a line that can't be read stops the script.

namespace eval pas {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable risers {}
}

# ---- netlist reading ----

proc pas::subckt_lines {file {from ""} {to ""}} {
    set f [open $file]
    set lines [split [read $f] "\n"]
    close $f
    set out {}
    set on [expr {$from eq ""}]
    foreach ln $lines {
        if {$from ne "" && [string first $from $ln] >= 0} { set on 1; continue }
        if {$to ne "" && [string first $to $ln] >= 0} { set on 0; continue }
        if {$on && [regexp {^X} $ln]} { lappend out $ln }
    }
    if {$from ne "" && [llength $out] == 0} {
        error "pas: no device lines between '$from' and '$to' in $file"
    }
    return $out
}

# device dict: nodes, model, params; unreadable line -> error
proc pas::parse_dev {ln} {
    set tok [regexp -all -inline {\S+} $ln]
    set name [lindex $tok 0]
    set nodes {}
    set params [dict create]
    set model ""
    foreach t [lrange $tok 1 end] {
        if {[regexp {^(\w+)=([-0-9.eE+]+)$} $t -> k v]} {
            dict set params $k $v
        } elseif {[string match sky130_fd_pr__* $t]} {
            set model $t
        } elseif {$model eq "" && [dict size $params] == 0} {
            lappend nodes $t
        } else {
            error "pas: can't read '$t' in: $ln"
        }
    }
    if {$model eq ""} { error "pas: no kit model in: $ln" }
    return [dict create name $name nodes $nodes model $model params $params]
}

proc pas::devices {file {from ""} {to ""}} {
    set devs [dict create]
    foreach ln [pas::subckt_lines $file $from $to] {
        set d [pas::parse_dev $ln]
        dict set devs [dict get $d name] $d
    }
    return $devs
}

proc pas::need {devs name args} {
    if {![dict exists $devs $name]} { error "pas: device $name missing" }
    set d [dict get $devs $name]
    foreach k $args {
        if {![dict exists $d params $k]} { error "pas: $name has no $k" }
    }
    return $d
}

proc pas::p {d k} { return [dict get $d params $k] }
proc pas::node {d i} { return [lindex [dict get $d nodes] $i] }

# ---- drawing primitives ----

proc pas::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# contact stacks centred on x y
proc pas::v1 {x y} {
    pas::rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pas::rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pas::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc pas::v2 {x y} {
    pas::rect m2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pas::rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pas::rect via2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc pas::v3 {x y} {
    pas::rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    pas::rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    pas::rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# wire of width w from (x1,y1) to (x2,y2), axis-parallel
proc pas::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    if {$x1 == $x2} {
        pas::rect $layer [expr {$x1-$h}] $y1 [expr {$x1+$h}] $y2
    } elseif {$y1 == $y2} {
        pas::rect $layer $x1 [expr {$y1-$h}] $x2 [expr {$y1+$h}]
    } else {
        error "pas: wire not axis-parallel"
    }
}

proc pas::label {net layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    if {[catch {magic::label $net center $layer} e]} {
        error "pas: label $net on $layer at [box values] in [cellname list self]: $e"
    }
}

proc pas::port {net layer x1 y1 x2 y2 idx} {
    pas::label $net $layer $x1 $y1 $x2 $y2
    magic::port make $idx
}

# kit generator instance with its abutment box centred on cx cy;
# flip: "" or "h" (mirror about the cell's vertical axis). Returns the box.
proc pas::dev {gen name cx cy params {orient ""}} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    if {$orient eq "h"} { sideways }
    if {$orient eq "r90"} { clockwise 90 }
    set ab [instance list abutment $name]
    lassign $ab x1 y1 x2 y2
    set dx [expr {$cx - ($x1+$x2)/2.0}]
    set dy [expr {$cy - ($y1+$y2)/2.0}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    return [instance list abutment $name]
}

# abutment size of a generator cell (drawn once, removed)
proc pas::size_of {gen params {orient ""}} {
    set ab [pas::dev $gen pas_probe 0 0 $params $orient]
    select cell pas_probe
    delete
    select clear
    lassign $ab x1 y1 x2 y2
    return [list [expr {$x2-$x1}] [expr {$y2-$y1}]]
}

# ---- pfet piece (topc only): geometry from the generator's rules ----
# columns: first at box edge + 0.57, pitch (width - 1.14)/nf;
# diffusion bottom 0.475 above the box (no bottom gate row)
proc pas::pfet_geom {ab w nf} {
    lassign $ab x1 y1 x2 y2
    set pitch [expr {($x2-$x1-1.14)/$nf}]
    set c0 [expr {$x1+0.57}]
    set db [expr {$y1+0.475}]
    set dt [expr {$db+$w}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 pitch $pitch c0 $c0 \
        cn [expr {$c0+$nf*$pitch}] db $db dt $dt \
        gy1 [expr {$dt+0.205}] gy2 [expr {$dt+0.435}]]
}

# m3 riser bookkeeping: x extents must not meet
proc pas::riser {x1 x2 what} {
    variable risers
    foreach r $risers {
        lassign $r a b n
        if {$x1 < $b + 0.3 && $x2 > $a - 0.3} {
            error "pas: m3 riser $what meets $n"
        }
    }
    lappend risers [list $x1 $x2 $what]
}

# small substrate tap on met1
proc pas::ptap {x y} {
    pas::rect psd [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    pas::rect psc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    pas::rect li [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pas::rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    pas::rect m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# horizontal m2 track through the given x points
proc pas::track {net y xs {w 0.5}} {
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    pas::wire m2 $w $a $y $b $y
    pas::label $net m2 $a [expr {$y-$w/2.0}] [expr {$a+0.5}] [expr {$y+$w/2.0}]
}

# ---- vco_varactor_array ----
proc pas::draw_varactor_array {} {
    variable root
    variable risers {}
    variable va
    set file [file join $root spice vco_varactor_array.spice]
    set sz [pas::devices $file "begin sized section" "end sized section"]
    set all [pas::devices $file]
    set cdec [pas::need $all XCDEC w l]

    # units read in order until the first missing one
    set units {}
    for {set i 0} {[dict exists $sz XVP$i]} {incr i} {
        foreach s {P N} {
            set v [pas::need $sz XV$s$i w l nf]
            set c [pas::need $sz XC$s$i w l]
            set r [pas::need $sz XRB$s$i l]
            dict set u $s v $v
            dict set u $s c $c
            dict set u $s r $r
        }
        set nf [expr {int([pas::p [dict get $u P v] nf])}]
        if {$nf < 2} { error "pas: unit $i has nf $nf (< 2): can't split" }
        lappend units $u
    }
    if {[llength $units] != 6} { error "pas: [llength $units] units a side, 6 expected" }
    set ladder {}
    for {set k 1} {[dict exists $sz XRL$k]} {incr k} {
        lappend ladder [pas::need $sz XRL$k l]
    }
    if {[llength $ladder] == 0} { error "pas: no ladder segments XRL<k>" }

    cellname create vco_varactor_array
    load vco_varactor_array
    units microns
    snap internal
    set Gs 0.6 ;# same-well gap
    set Gd 2.0 ;# well-to-well gap

    # ---- row pieces, outward from the axis ----
    # left: P_i (ceil) N_i (floor); right mirror: N_i (ceil) P_i (floor)
    set pieces {}
    set i 0
    foreach u $units {
        set v [dict get $u P v]
        set nf [expr {int([pas::p $v nf])}]
        set fw [expr {[pas::p $v w]/$nf}]
        set l [pas::p $v l]
        set well [pas::node $v 3]
        if {$well ne [pas::node [dict get $u N v] 3]} { error "pas: unit $i wells differ" }
        set model [dict get $v model]
        if {$model ne [dict get $u N v model]} { error "pas: unit $i devices differ" }
        set hi [expr {($nf+1)/2}]
        set lo [expr {$nf/2}]
        lappend pieces [list $i P N $hi $lo $fw $l $well $model]
        incr i
    }
    set last [lindex $pieces end]
    # end dummy: 2 fingers of the outer unit, all terminals on VCTRL
    set dum [list D D D 2 2 [lindex $last 5] [lindex $last 6] VCTRL [lindex $last 8]]

    set place {}
    foreach side {-1 1} {
        set seq {}
        foreach pc $pieces {
            lassign $pc i a b hi lo fw l well model
            if {$side < 0} {
                lappend seq [list P$i gp$i $hi $fw $l $well $model] [list N$i gn$i $lo $fw $l $well $model]
            } else {
                lappend seq [list N$i gn$i $hi $fw $l $well $model] [list P$i gp$i $lo $fw $l $well $model]
            }
        }
        lappend seq [list D VCTRL 2 [lindex $dum 5] [lindex $dum 6] VCTRL [lindex $dum 8]]
        set cur [expr {$Gs/2.0}]
        set prevgrp ""
        set n 0
        foreach s $seq {
            lassign $s tag gnet nfp fw l well model
            set par [list w $fw l $l nf $nfp guard 1 topc 1 botc 0 viagl 100 viagr 100]
            lassign [pas::size_of $model $par] pw ph
            # one n-well a net and flavour: lvt and pfet_01v8 apart
            set grp [list $well $model]
            if {$prevgrp ne ""} {
                set cur [expr {$cur + ($prevgrp eq $grp ? $Gs : $Gd)}]
            }
            set cx [expr {$side*($cur + $pw/2.0)}]
            set name [expr {$side < 0 ? "L" : "R"}]${tag}_$n
            set ab [pas::dev $model $name $cx [expr {$ph/2.0}] $par]
            lappend place [list $name $ab $gnet $nfp $fw $well $tag $model]
            set cur [expr {$cur + $pw}]
            set prevgrp $grp
            incr n
        }
        set va(halfw$side) $cur
    }

    # ---- n-well bridges between same-well neighbours ----
    set sorted [lsort -real -index 0 [lmap p $place {list [lindex $p 1 0] $p}]]
    set prev {}
    foreach e $sorted {
        set p [lindex $e 1]
        if {$prev ne "" && [lindex $prev 5] eq [lindex $p 5] && [lindex $prev 7] eq [lindex $p 7]} {
            lassign [lindex $prev 1] ax1 ay1 ax2 ay2
            lassign [lindex $p 1] bx1 by1 bx2 by2
            pas::rect nwell [expr {$ax2-0.3}] -0.265 [expr {$bx1+0.3}] [expr {min($ay2,$by2)+0.265}]
        }
        set prev $p
    }

    # ---- vertical plan ----
    set hrow 0
    foreach p $place { set hrow [expr {max($hrow, [lindex $p 1 3])}] }
    set yVC -1.3      ;# VCTRL bus
    set yVD -2.7      ;# VDD bus
    set ytr0 [expr {$hrow + 1.4}]
    # gate tracks: P gates, a 2 um gap, N gates (no opposite phases side by side)
    set gnets {}
    set j 0
    foreach s {p n} {
        foreach pc $pieces {
            set g g$s[lindex $pc 0]
            lappend gnets $g
            set ytr($g) [expr {$ytr0 + $j*1.0 + ($s eq "n" ? 2.0 : 0.0)}]
            set ytop_tr $ytr($g)
            incr j
        }
    }
    foreach g $gnets { set xs($g) {} }

    # ---- per piece wiring ----
    set xsVC {}
    set xsVD {}
    foreach p $place {
        lassign $p name ab gnet nfp fw well tag
        set g [pas::pfet_geom $ab $fw $nfp]
        dict with g {}
        set xm [expr {($x1+$x2)/2.0}]
        # S/D bar and stub to VCTRL
        pas::rect m1 [expr {$c0-0.115}] [expr {$db-0.3}] [expr {$cn+0.115}] [expr {$db+0.05}]
        pas::wire m1 0.4 $xm [expr {$db-0.3}] $xm $yVC
        pas::v1 $xm $yVC
        lappend xsVC $xm
        # ring stub to its well net
        set yw [expr {$well eq "VDD" ? $yVD : $yVC}]
        pas::wire m1 0.3 $x1 [expr {$y1+0.5}] $x1 $yw
        pas::v1 $x1 $yw
        if {$well eq "VDD"} { lappend xsVD $x1 } else { lappend xsVC $x1 }
        if {$tag eq "D"} {
            # dummy gate to its ring (VCTRL)
            pas::rect m1 $x1 $gy1 $x2 $gy2
        } else {
            set p0 [expr {$c0 + $pitch/2.0 - 0.155}]
            set p1 [expr {$cn - $pitch/2.0 + 0.155}]
            pas::rect m1 $p0 $gy1 $p1 $gy2
            pas::wire m1 0.4 $xm $gy1 $xm $ytr($gnet)
            pas::v1 $xm $ytr($gnet)
            lappend xs($gnet) $xm
        }
    }

    # ---- R_b zone: one 0p35 resistor per gate, OUTP side left ----
    set yrb_bot [expr {$ytop_tr + 1.6}]
    set hrb 0
    foreach u $units {
        foreach s {P N} {
            lassign [pas::size_of sky130_fd_pr__res_high_po_0p35 [list l [pas::p [dict get $u $s r] l] guard 1]] rw rh
            set hrb [expr {max($hrb,$rh)}]
        }
    }
    set ytap0 [expr {$yrb_bot + $hrb + 1.4}]
    # tap nets: VSS then the ladder's taps in order
    set taps [list VSS]
    foreach s $ladder {
        foreach nd [lrange [dict get $s nodes] 0 1] {
            if {$nd ne "VREF" && [lsearch $taps $nd] < 0} { lappend taps $nd }
        }
    }
    foreach u $units {
        foreach s {P N} {
            set nd [pas::node [dict get $u $s r] 1]
            if {[lsearch $taps $nd] < 0} { error "pas: R_b node $nd is no ladder tap" }
        }
    }
    set k 0
    foreach t $taps { set ytap($t) [expr {$ytap0 + $k*1.0}]; set xt($t) {}; incr k }
    set ytap_top [expr {$ytap0 + ($k-1)*1.0}]

    # ---- ladder chain (horizontal 1p41 segments), centred on the axis ----
    set segs {}
    set total 0
    set n 0
    foreach s $ladder {
        # the generator draws the body 0.16 um short: 0.51 um is its legal least
        set par [list l [expr {max([pas::p $s l], 0.51)}] guard 1]
        lassign [pas::size_of sky130_fd_pr__res_high_po_1p41 $par r90] sw sh
        lappend segs [list $s $par $sw $sh]
        set total [expr {$total + $sw + ($n > 0 ? 0.6 : 0)}]
        incr n
    }
    set hch 0
    foreach s $segs { set hch [expr {max($hch,[lindex $s 3])}] }
    set ych [expr {$ytap_top + 2.0 + $hch/2.0}]
    set cur [expr {-$total/2.0}]
    set n 0
    set prevb ""
    foreach s $segs {
        lassign $s d par sw sh
        lassign [dict get $d nodes] na nb
        if {$prevb ne "" && $na ne $prevb} { error "pas: ladder not in series at [dict get $d name]" }
        set cx [expr {$cur + $sw/2.0}]
        pas::dev sky130_fd_pr__res_high_po_1p41 RL_$n $cx $ych $par r90
        set xa [expr {$cur + 1.645}]
        set xb [expr {$cur + $sw - 1.645}]
        lappend ends [list $na $xa] [list $nb $xb]
        set cur [expr {$cur + $sw + 0.6}]
        set prevb $nb
        incr n
    }
    # node -> x of its pads
    foreach e $ends {
        lassign $e nd x
        lappend padx($nd) $x
    }
    foreach nd [array names padx] {
        set xs0 $padx($nd)
        set xa [tcl::mathfunc::min {*}$xs0]
        set xb [tcl::mathfunc::max {*}$xs0]
        pas::rect m1 [expr {$xa-0.3}] [expr {$ych-0.25}] [expr {$xb+0.3}] [expr {$ych+0.25}]
        set xm [expr {($xa+$xb)/2.0}]
        if {$nd eq "VREF"} {
            set va(vref_x) $xm
            pas::v1 $xm $ych
            pas::v2 $xm $ych
            pas::riser [expr {$xm-0.3}] [expr {$xm+0.3}] VREF
            pas::wire m3 0.6 $xm $ych $xm [expr {$yVD-1.5}]
            set va(vref_y) [expr {$yVD-1.5}]
        } else {
            pas::wire m1 0.4 $xm $ych $xm $ytap($nd)
            pas::v1 $xm $ytap($nd)
            lappend xt($nd) $xm
            if {$nd eq "VSS"} {
                pas::ptap $xm [expr {($ych - $hch/2.0 + $ytap_top)/2.0}]
            }
        }
    }

    # ---- MIM row: Cc outward from the axis, XCDEC at the left end ----
    set ymb [expr {$ych + $hch/2.0 + 3.0}]  ;# capm bottom edge
    set gmim 1.5
    set lmax 0
    foreach side {-1 1} {
        set cur 4.0
        set i 0
        foreach u $units {
            set s [expr {$side < 0 ? "P" : "N"}]
            set c [dict get $u $s c]
            set cw [pas::p $c w]
            set cl [pas::p $c l]
            set par [list w $cw l $cl]
            set or [expr {$side < 0 ? "" : "h"}]
            lassign [pas::size_of sky130_fd_pr__cap_mim_m3_1 $par $or] mw mh
            set cx [expr {$side*($cur + $mw/2.0)}]
            set cy [expr {$ymb + $cl/2.0}]
            pas::dev sky130_fd_pr__cap_mim_m3_1 C${s}_$i $cx $cy $par $or
            set xc [expr {$cx - $side*0.73}]
            set plate($side,$i) [list [expr {$cx-$mw/2.0}] [expr {$cy-$mh/2.0}] [expr {$cx+$mw/2.0}] [expr {$cy+$mh/2.0}]]
            set lmax [expr {max($lmax,$cl)}]
            # top plate down to an m3 island, riser to the gate track
            set gnet [expr {$side < 0 ? "gp$i" : "gn$i"}]
            set yi [expr {$ymb - 1.9}]
            pas::wire m4 1.0 $xc [expr {$ymb+0.8}] $xc [expr {$yi-0.4}]
            pas::v3 $xc $yi
            pas::riser [expr {$xc-0.3}] [expr {$xc+0.3}] $gnet
            pas::wire m3 0.6 $xc $yi $xc $ytr($gnet)
            pas::v2 $xc $ytr($gnet)
            lappend xs($gnet) $xc
            # R_b beside the riser, outward
            set r [dict get $u $s r]
            set par [list l [pas::p $r l] guard 1]
            lassign [pas::size_of sky130_fd_pr__res_high_po_0p35 $par] rw rh
            set xr [expr {$xc + $side*2.5}]
            set yr [expr {$yrb_bot + $rh/2.0}]
            pas::dev sky130_fd_pr__res_high_po_0p35 RB${s}_$i $xr $yr $par
            set ybp [expr {$yr - $rh/2.0 + 1.645}]
            set ytp [expr {$yr + $rh/2.0 - 1.645}]
            pas::wire m1 0.3 $xr $ybp $xr $ytr($gnet)
            pas::v1 $xr $ytr($gnet)
            lappend xs($gnet) $xr
            set tnet [pas::node $r 1]
            pas::wire m1 0.3 $xr $ytp $xr $ytap($tnet)
            pas::v1 $xr $ytap($tnet)
            lappend xt($tnet) $xr
            set cur [expr {$cur + $mw + $gmim}]
            incr i
        }
        set va(mimend$side) $cur
    }
    # OUTP / OUTN: bottom plates joined, bar above the row
    set ybar [expr {$ymb + $lmax + 1.5}]
    foreach side {-1 1} net {OUTP OUTN} {
        set xa 1e9; set xb -1e9
        for {set i 0} {$i < 6} {incr i} {
            lassign $plate($side,$i) px1 py1 px2 py2
            set xa [expr {min($xa,$px1)}]
            set xb [expr {max($xb,$px2)}]
            # strip from the plate's top to the bar
            pas::rect m3 $px1 [expr {$py2-0.1}] $px2 [expr {$ybar+0.5}]
            if {$i > 0} {
                lassign $plate($side,[expr {$i-1}]) qx1 qy1 qx2 qy2
                if {$side < 0} {
                    pas::rect m3 [expr {$px2-0.1}] $py1 [expr {$qx1+0.1}] $ybar
                } else {
                    pas::rect m3 [expr {$qx2-0.1}] $py1 [expr {$px1+0.1}] $ybar
                }
            }
        }
        pas::rect m3 $xa [expr {$ybar-0.5}] $xb [expr {$ybar+0.5}]
        set va(bar$side) [list $xa $xb $ybar]
    }

    # XCDEC at the far left: top VCTRL down to the bus, bottom plate VSS
    set cw [pas::p $cdec w]
    set cl [pas::p $cdec l]
    set par [list w $cw l $cl]
    lassign [pas::size_of sky130_fd_pr__cap_mim_m3_1 $par] mw mh
    set cur [expr {$va(mimend-1) + 2.0}]
    set cx [expr {-($cur + $mw/2.0)}]
    set cy [expr {$ymb + $cl/2.0}]
    pas::dev sky130_fd_pr__cap_mim_m3_1 CDEC $cx $cy $par
    set xc [expr {$cx - 0.73}]
    set yi [expr {$ymb - 1.9}]
    pas::wire m4 1.0 $xc [expr {$ymb+0.8}] $xc [expr {$yi-0.4}]
    pas::v3 $xc $yi
    pas::riser [expr {$xc-0.3}] [expr {$xc+0.3}] VCTRL
    pas::wire m3 0.6 $xc $yi $xc $yVC
    pas::v2 $xc $yVC
    lappend xsVC $xc
    # bottom plate: m3 tab down to the VSS tap track
    set xv [expr {$cx - $mw/2.0 + 1.0}]
    pas::rect m3 [expr {$xv-0.5}] [expr {$ymb-0.5}] [expr {$xv+0.5}] [expr {$cy}]
    pas::wire m3 0.6 $xv [expr {$ymb-0.5}] $xv $ytap(VSS)
    pas::v2 $xv $ytap(VSS)
    lappend xt(VSS) $xv
    set va(left) [expr {$cx - $mw/2.0}]

    # ---- tracks and buses ----
    foreach g $gnets { pas::track $g $ytr($g) $xs($g) }
    foreach t $taps {
        if {$t eq "VSS"} continue
        pas::track $t $ytap($t) $xt($t)
    }
    # VSS tap track runs to the cell's left end (port)
    set xl [expr {min($va(left), -$va(halfw-1))}]
    set xr [expr {max($va(mimend1), $va(halfw1))}]
    lappend xt(VSS) $xl
    pas::wire m2 0.8 [expr {[tcl::mathfunc::min {*}$xt(VSS)]-0.3}] $ytap(VSS) [expr {[tcl::mathfunc::max {*}$xt(VSS)]+0.3}] $ytap(VSS)
    pas::wire m2 0.8 $xl $yVC $xr $yVC
    pas::wire m2 0.8 $xl $yVD $xr $yVD

    # ---- ports, in the subckt's order ----
    lassign $va(bar-1) a b y
    pas::port OUTP m3 [expr {$b-2}] [expr {$y-0.5}] $b [expr {$y+0.5}] 1
    lassign $va(bar1) a b y
    pas::port OUTN m3 $a [expr {$y-0.5}] [expr {$a+2}] [expr {$y+0.5}] 2
    pas::port VCTRL m2 $xl [expr {$yVC-0.4}] [expr {$xl+1}] [expr {$yVC+0.4}] 3
    pas::port VREF m3 [expr {$va(vref_x)-0.3}] [expr {$va(vref_y)}] [expr {$va(vref_x)+0.3}] [expr {$va(vref_y)+0.6}] 4
    pas::port VDD m2 $xl [expr {$yVD-0.4}] [expr {$xl+1}] [expr {$yVD+0.4}] 5
    pas::port VSS m2 $xl [expr {$ytap(VSS)-0.4}] [expr {$xl+1}] [expr {$ytap(VSS)+0.4}] 6

    set va(yVC) $yVC
    set va(yVD) $yVD
    set va(yVSS) $ytap(VSS)
    set va(xl) $xl
    set va(xr) $xr
    set va(ybar) $ybar
    set va(ytop) [expr {$ybar + 0.5}]
    set va(ybot) [expr {$yVD - 1.5}]
}

# narrow via1 (0.26 wide) for 0.44 um column pitch
proc pas::v1n {x y} {
    pas::rect m1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    pas::rect m2 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    pas::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# met1 on a snake's end contact (li only)
proc pas::endm1 {x y} {
    pas::rect mcon [expr {$x-0.085}] [expr {$y-0.4}] [expr {$x+0.085}] [expr {$y+0.4}]
    pas::rect m1 [expr {$x-0.175}] [expr {$y-0.5}] [expr {$x+0.175}] [expr {$y+0.5}]
}

# MIM top plate out to an m3 island: dir -1 south, +1 north
proc pas::mim_exit {xc yedge dir} {
    set yi [expr {$yedge + $dir*1.9}]
    pas::wire m4 1.0 $xc [expr {$yedge - $dir*0.8}] $xc [expr {$yi + $dir*0.4}]
    pas::v3 $xc $yi
    return $yi
}

# ---- vco_band_bank ----
proc pas::draw_band_bank {} {
    variable root
    variable bb
    set file [file join $root spice vco_band_bank.spice]
    set d [pas::devices $file]
    for {set k 0} {$k < 3} {incr k} {
        pas::need $d XSW$k w l nf
        pas::need $d XIP$k w l nf
        pas::need $d XIN$k w l nf
        foreach r {XRT XRD XRA XRB} { pas::need $d $r$k l }
        for {set j 0} {$j < (1 << $k)} {incr j} {
            pas::need $d XC${k}P$j w l
            pas::need $d XC${k}N$j w l
        }
    }
    # fixed pair: both or neither
    set fixed [dict exists $d XCFP]
    if {$fixed} {
        pas::need $d XCFP w l
        pas::need $d XCFN w l
    } elseif {[dict exists $d XCFN]} {
        error "pas: XCFN without XCFP"
    }

    cellname create vco_band_bank
    load vco_band_bank
    units microns
    snap internal

    # ---- bias tiles (bottom band): inverter, RT and RD snakes ----
    set seglen 40.0 ;# snake segment: a tile fits between the trunks
    set tiles {}
    for {set k 0} {$k < 3} {incr k} {
        set rt [pas::p [dict get $d XRT$k] l]
        set rd [pas::p [dict get $d XRD$k] l]
        set nt [expr {2*int(ceil($rt/$seglen/2.0))}]
        set nd [expr {2*int(ceil($rd/$seglen/2.0))}]
        # segment on the 10 nm grid (off-grid bends break P+poly.1a)
        set part [list l [format %.2f [expr {$rt/$nt}]] nx $nt snake 1 guard 1]
        set pard [list l [format %.2f [expr {$rd/$nd}]] nx $nd snake 1 guard 1]
        set ip [dict get $d XIP$k]
        set in [dict get $d XIN$k]
        set parp [list w [pas::p $ip w] l [pas::p $ip l] nf 1 guard 1 topc 1 botc 0 viagl 100]
        set parn [list w [pas::p $in w] l [pas::p $in l] nf 1 guard 1 topc 1 botc 0 viagl 100]
        lassign [pas::size_of sky130_fd_pr__res_high_po_0p35 $part] wt ht
        lassign [pas::size_of sky130_fd_pr__res_high_po_0p35 $pard] wd hd
        lassign [pas::size_of sky130_fd_pr__nfet_01v8 $parn] wn hn
        lassign [pas::size_of sky130_fd_pr__pfet_01v8 $parp] wp hp
        set w [expr {$wn + 1.2 + $wp + 1.5 + $wt + 1.0 + $wd}]
        lappend tiles [list $k $part $pard $parn $parp $wt $ht $wd $hd $wn $hn $wp $hp $w]
    }
    set ytl_top 0
    foreach t $tiles { lassign $t k part pard parn parp wt ht wd hd; set ytl_top [expr {max($ytl_top,$ht,$hd)}] }
    # lines below the tiles
    set yl(VSS) -1.0; set yl(VDD) -2.0; set ybb -3.0
    set yl(m0) -4.0; set yl(m1) -5.0; set yl(m2) -6.0
    # lines above the tiles
    set yl(VSSt) [expr {$ytl_top + 1.0}]
    for {set k 0} {$k < 3} {incr k} { set yl(B$k) [expr {$ytl_top + 2.0 + $k}] }
    foreach n [array names yl] { set lx($n) {} }

    # bit 1 between the trunks, bits 0 and 2 outside them
    set xtile 0
    foreach t $tiles {
        lassign $t k part pard parn parp wt ht wd hd wn hn wp hp w
        switch $k {
            0 { set cur [expr {-34.5 - $w}] }
            1 { set cur [expr {-$w/2.0}] }
            2 { set cur 34.5 }
        }
        if {$k == 1 && $w/2.0 > 26.0} { error "pas: bias tile of bit 1 ($w um) wider than the trunks' gap" }
        set xtile [expr {max($xtile, abs($cur), abs($cur + $w))}]
        # XIN
        set ab [pas::dev sky130_fd_pr__nfet_01v8 IN$k [expr {$cur + $wn/2.0}] [expr {$hn/2.0}] $parn]
        lassign $ab x1 y1 x2 y2
        set c0 [expr {$x1+0.57}]; set c1 [expr {$x2-0.57}]
        set db [expr {$y1+0.475}]
        set dt [expr {$db + [pas::p [dict get $d XIN$k] w]}]
        pas::wire m1 0.23 $x1 [expr {$y1+0.3}] $x1 $yl(VSS); pas::v1n $x1 $yl(VSS); lappend lx(VSS) $x1
        pas::wire m1 0.23 $c0 $db $c0 $yl(VSS); pas::v1n $c0 $yl(VSS); lappend lx(VSS) $c0
        pas::wire m1 0.23 $c1 $db $c1 $ybb; pas::v1n $c1 $ybb; set bbx [list $c1]
        set xg [expr {$x2+0.3}]
        pas::rect m1 [expr {($c0+$c1)/2.0-0.145}] [expr {$dt+0.16}] [expr {$xg+0.15}] [expr {$dt+0.39}]
        pas::wire m1 0.3 $xg [expr {$dt+0.16}] $xg $yl(B$k); pas::v1 $xg $yl(B$k); lappend lx(B$k) $xg
        set cur [expr {$x2 + 1.2}]
        # XIP
        set ab [pas::dev sky130_fd_pr__pfet_01v8 IP$k [expr {$cur + $wp/2.0}] [expr {$hp/2.0}] $parp]
        lassign $ab x1 y1 x2 y2
        set c0 [expr {$x1+0.57}]; set c1 [expr {$x2-0.57}]
        set db [expr {$y1+0.475}]
        set dt [expr {$db + [pas::p [dict get $d XIP$k] w]}]
        pas::wire m1 0.23 $x1 [expr {$y1+0.3}] $x1 $yl(VDD); pas::v1n $x1 $yl(VDD); lappend lx(VDD) $x1
        pas::wire m1 0.23 $c0 $db $c0 $yl(VDD); pas::v1n $c0 $yl(VDD); lappend lx(VDD) $c0
        pas::wire m1 0.23 $c1 $db $c1 $ybb; pas::v1n $c1 $ybb; lappend bbx $c1
        set xg [expr {$x2+0.3}]
        pas::rect m1 [expr {($c0+$c1)/2.0-0.155}] [expr {$dt+0.205}] [expr {$xg+0.15}] [expr {$dt+0.435}]
        pas::wire m1 0.3 $xg [expr {$dt+0.205}] $xg $yl(B$k); pas::v1 $xg $yl(B$k); lappend lx(B$k) $xg
        set cur [expr {$x2 + 1.5}]
        # RT: bb -> m
        set ab [pas::dev sky130_fd_pr__res_high_po_0p35 RT$k [expr {$cur + $wt/2.0}] [expr {$ht/2.0}] $part]
        lassign $ab x1 y1 x2 y2
        set ye [expr {$y1+1.645}]
        set xa [expr {$x1+0.74}]; set xb [expr {$x2-0.74}]
        pas::endm1 $xa $ye; pas::endm1 $xb $ye
        pas::wire m1 0.3 $xa $ye $xa $ybb; pas::v1 $xa $ybb; lappend bbx $xa
        pas::wire m1 0.3 $xb $ye $xb $yl(m$k); pas::v1 $xb $yl(m$k); lappend lx(m$k) $xb
        set cur [expr {$x2 + 1.0}]
        # RD: m -> VSS
        set ab [pas::dev sky130_fd_pr__res_high_po_0p35 RD$k [expr {$cur + $wd/2.0}] [expr {$hd/2.0}] $pard]
        lassign $ab x1 y1 x2 y2
        set ye [expr {$y1+1.645}]
        set xa [expr {$x1+0.74}]; set xb [expr {$x2-0.74}]
        pas::endm1 $xa $ye; pas::endm1 $xb $ye
        pas::wire m1 0.3 $xa $ye $xa $yl(m$k); pas::v1 $xa $yl(m$k); lappend lx(m$k) $xa
        pas::wire m1 0.3 $xb $ye $xb $yl(VSS); pas::v1 $xb $yl(VSS); lappend lx(VSS) $xb
        pas::track bb$k $ybb $bbx
    }

    # ---- band 2: switches on the axis, unit MIM grids, fixed pair ----
    set Y2 [expr {$yl(B2) + 1.5}]
    set sw {}
    foreach k {2 1 0} {
        set s [dict get $d XSW$k]
        set nf [expr {int([pas::p $s nf])}]
        set fw [expr {[pas::p $s w]/$nf}]
        set par [list w $fw l [pas::p $s l] nf $nf guard 1 topc 1 botc 0 viagl 100]
        lassign [pas::size_of sky130_fd_pr__nfet_01v8 $par] ws hs
        lappend sw [list $k $par $ws $hs $nf $fw]
    }
    set h2 [lindex $sw 0 3]
    set yA [expr {$Y2 + $h2 + 0.8}]   ;# crossover, m3 (OUTN)
    set yB [expr {$yA + 1.0}]          ;# crossover, m2 (OUTP)
    set ysw(2) $Y2
    set ysw(1) [expr {$Y2 + $h2 + 3.0}]
    set ysw(0) [expr {$ysw(1) + [lindex $sw 1 3] + 1.0}]
    set xB(2) 28.6; set xB(1) 29.6; set xB(0) 30.6
    set xS(2) -34.2; set xS(1) -35.2; set xS(0) -36.2
    set xvss -29.3
    foreach s $sw {
        lassign $s k par ws hs nf fw
        set ab [pas::dev sky130_fd_pr__nfet_01v8 SW$k 0 [expr {$ysw($k) + $hs/2.0}] $par]
        lassign $ab x1 y1 x2 y2
        set pitch [expr {($x2-$x1-1.14)/$nf}]
        set c0 [expr {$x1+0.57}]
        set cn [expr {$c0 + $nf*$pitch}]
        set db [expr {$y1+0.785}]
        set dt [expr {$db+$fw}]
        # gate bars top and bottom, joined on the right, out to B<k>
        set g0 [expr {$c0 + $pitch/2.0 - 0.145}]
        pas::rect m1 $g0 [expr {$dt+0.16}] [expr {$xB($k)+0.15}] [expr {$dt+0.39}]
        pas::rect m1 $g0 [expr {$db-0.39}] [expr {$x2+0.15}] [expr {$db-0.16}]
        pas::rect m1 [expr {$x2-0.15}] [expr {$db-0.39}] [expr {$x2+0.15}] [expr {$dt+0.39}]
        pas::wire m1 0.3 $xB($k) [expr {$dt+0.39}] $xB($k) $yl(B$k)
        pas::v1 $xB($k) $yl(B$k); lappend lx(B$k) $xB($k)
        # sa on even columns, sb on odd
        set ya [expr {$db + 0.3*$fw}]
        set yb [expr {$db + 0.7*$fw}]
        for {set c 0} {$c <= $nf} {incr c} {
            set x [expr {$c0 + $c*$pitch}]
            if {$c % 2 == 0} { pas::v1 $x $ya } else { pas::v1 $x $yb }
        }
        set ystrap(a$k) $ya
        set ystrap(b$k) $yb
        pas::wire m2 0.5 $xS($k) $ya [expr {$cn+0.2}] $ya
        pas::wire m2 0.5 [expr {$c0-0.2}] $yb [expr {-$xS($k)}] $yb
        pas::label sa$k m2 [expr {$c0-0.2}] [expr {$ya-0.25}] $c0 [expr {$ya+0.25}]
        pas::label sb$k m2 $cn [expr {$yb-0.25}] [expr {$cn+0.2}] [expr {$yb+0.25}]
        # ring (VSS) to the VSS line above the tiles
        pas::v1 $x1 [expr {$y1+0.45}]
        pas::wire m2 0.4 $x1 [expr {$y1+0.45}] $xvss [expr {$y1+0.45}]
        pas::v1 $xvss [expr {$y1+0.45}]
        set yv($k) [expr {$y1+0.45}]
    }
    pas::wire m1 0.4 $xvss $yv(0) $xvss $yl(VSSt)
    pas::v1 $xvss $yl(VSSt); lappend lx(VSSt) $xvss

    # unit MIM grids: row 0 bit 2, row 1 bits 1 and 0
    set c [dict get $d XC0P0]
    set par [list w [pas::p $c w] l [pas::p $c l]]
    set cl [pas::p $c l]
    lassign [pas::size_of sky130_fd_pr__cap_mim_m3_1 $par] mw mh
    set X0 39.5
    set gm 1.5
    set r0 [expr {$Y2 + 3.0}]                ;# capm bottom, row 0
    set r1 [expr {$r0 + $cl + 0.4 + $gm}]    ;# capm bottom, row 1
    set ysl(2) [expr {$r0 - 2.7}]
    set ysl(1) [expr {$r1 + $cl + 2.7}]
    set ysl(0) [expr {$r1 + $cl + 3.7}]
    set slots [list {2 0 0} {2 1 0} {2 2 0} {2 3 0} {1 0 1} {1 1 1} {0 0 1}]
    set col 0
    foreach side {-1 1} s {P N} {
        set xsl($side,0) {}; set xsl($side,1) {}; set xsl($side,2) {}
        set n 0
        foreach sl $slots {
            lassign $sl k j row
            if {$row == 1 && $k == 1} { set cc $j } elseif {$row == 1} { set cc 2 } else { set cc $j }
            set cx [expr {$side*($X0 + $cc*($mw+$gm) + $mw/2.0)}]
            set ycap [expr {$row == 0 ? $r0 : $r1}]
            set or [expr {$side < 0 ? "" : "h"}]
            set cpar [list w [pas::p [dict get $d XC$k$s$j] w] l [pas::p [dict get $d XC$k$s$j] l]]
            pas::dev sky130_fd_pr__cap_mim_m3_1 C$k$s$j $cx [expr {$ycap + $cl/2.0}] $cpar $or
            set xc [expr {$cx - $side*0.73}]
            if {$row == 0} {
                set yi [pas::mim_exit $xc $ycap -1]
            } else {
                set yi [pas::mim_exit $xc [expr {$ycap + $cl}] 1]
            }
            pas::wire m3 0.6 $xc $yi $xc $ysl($k)
            pas::v2 $xc $ysl($k)
            lappend xsl($side,$k) $xc
            incr n
        }
        # OUTP / OUTN sheet over the used plates
        set xin [expr {$side*$X0}]
        set xo4 [expr {$side*($X0 + 4*$mw + 3*$gm)}]
        set xo3 [expr {$side*($X0 + 3*$mw + 2*$gm)}]
        pas::rect m3 $xin [expr {$r0-0.2}] $xo4 [expr {$r0+$cl+0.2}]
        pas::rect m3 $xin [expr {$r0+$cl}] $xo3 [expr {$r1+$cl+0.2}]
        set xgo($side) $xo4
    }

    # fixed pair under the trunks at x = -+30 (when the netlist has one)
    set yc [expr {$yB + 1.7}]
    set fl 0.0
    if {$fixed} {
        set cf [dict get $d XCFP]
        set fl [pas::p $cf l]
        set fpar [list w [pas::p $cf w] l $fl]
        # contact side at |x| = 27.55 whatever the size: the bottom plate's
        # via3 column clear of the tank trunk, on the m3 tab at |x| 25-27
        lassign [pas::size_of sky130_fd_pr__cap_mim_m3_1 $fpar] fw fh
        set fx [expr {27.55 + $fw/2.0}]
        pas::dev sky130_fd_pr__cap_mim_m3_1 CFP [expr {-$fx}] [expr {$yc + $fl/2.0}] $fpar
        pas::dev sky130_fd_pr__cap_mim_m3_1 CFN $fx [expr {$yc + $fl/2.0}] $fpar h
        # XCFP bottom (OUTN): m3 tab down to yA, across to the OUTN trunk
        pas::rect m3 -27.0 [expr {$yA-0.3}] -25.0 [expr {$yc}]
        pas::wire m3 0.6 -27.0 $yA 32.3 $yA
        pas::v3 32.0 $yA
        # XCFN bottom (OUTP): m3 tab down to yB, m2 across, up to the OUTP trunk
        pas::rect m3 25.0 [expr {$yB-0.25}] 27.0 [expr {$yc}]
        pas::v2 26.0 $yB
        pas::wire m2 0.6 -32.3 $yB 26.0 $yB
        pas::v2 -32.0 $yB
        pas::rect m3 -32.3 [expr {$yB-0.3}] -30.7 [expr {$yB+0.3}]
        pas::v3 -31.0 $yB
    }

    # sheet tabs to the trunks (above the fixed pair)
    set ytab [expr {max($r1 + 2.0, $yc + $fl + 2.2)}]
    if {$ytab + 2.0 > $r1 + $cl} { error "pas: no room for the tank tab beside the fixed pair" }
    foreach side {-1 1} {
        pas::rect m3 [expr {$side*$X0}] $ytab [expr {$side*28.0}] [expr {$ytab+2.0}]
        pas::v3 [expr {$side*30.0}] [expr {$ytab+1.0}]
    }

    # trunks (met4, 6 um) through the bank
    set ytopb [expr {$ysl(0) + 1.5}]
    set ybotb [expr {$yl(m2) - 1.0}]
    foreach side {-1 1} {
        pas::rect m4 [expr {$side*30.0 - 3.0}] $ybotb [expr {$side*30.0 + 3.0}] $ytopb
    }

    # sa/sb lines and jogs to the switch straps
    foreach side {-1 1} s {a b} {
        for {set k 0} {$k < 3} {incr k} {
            set xj [expr {$side < 0 ? $xS($k) : -$xS($k)}]
            pas::wire m1 0.4 $xj $ysl($k) $xj $ystrap($s$k)
            pas::v1 $xj $ysl($k)
            pas::v1 $xj $ystrap($s$k)
            lappend xsl($side,$k) $xj
        }
    }

    # RA / RB beyond the grids: m<k> (bottom) to sa<k> / sb<k> (top)
    set xo [expr {max(abs($xgo(1)) + 1.5, $xtile) + 2.0}]
    for {set k 0} {$k < 3} {incr k} {
        foreach side {-1 1} r {XRA XRB} s {P N} {
            set par [list l [pas::p [dict get $d $r$k] l] guard 1]
            lassign [pas::size_of sky130_fd_pr__res_high_po_0p35 $par] rw rh
            set cx [expr {$side*($xo + $rw/2.0 + $k*($rw+1.2))}]
            set ab [pas::dev sky130_fd_pr__res_high_po_0p35 R$s$k $cx [expr {$rh/2.0}] $par]
            lassign $ab x1 y1 x2 y2
            set yb [expr {$y1+1.645}]
            set yt [expr {$y2-1.645}]
            pas::wire m1 0.3 $cx $yb $cx $yl(m$k); pas::v1 $cx $yl(m$k); lappend lx(m$k) $cx
            pas::wire m1 0.3 $cx $yt $cx $ysl($k); pas::v1 $cx $ysl($k); lappend xsl($side,$k) $cx
            set xend($side) [expr {$side < 0 ? $x1 : $x2}]
        }
    }
    for {set k 0} {$k < 3} {incr k} {
        pas::track sa$k $ysl($k) $xsl(-1,$k)
        pas::track sb$k $ysl($k) $xsl(1,$k)
    }

    # ---- lines; VSS above and below joined at the left end ----
    set xl [expr {$xend(-1) - 1.5}]
    set xr [expr {$xend(1) + 1.5}]
    foreach n {VSS VDD VSSt B0 B1 B2} { lappend lx($n) $xl }
    foreach n {VSS VDD} { lappend lx($n) $xr }
    pas::wire m1 0.4 $xl $yl(VSS) $xl $yl(VSSt)
    pas::v1 $xl $yl(VSS); pas::v1 $xl $yl(VSSt)
    foreach n {VSS VDD VSSt B0 B1 B2 m0 m1 m2} {
        if {$n in {VSS VSSt VDD}} { set w 0.8 } else { set w 0.5 }
        set a [expr {[tcl::mathfunc::min {*}$lx($n)] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$lx($n)] + 0.3}]
        pas::wire m2 $w $a $yl($n) $b $yl($n)
        if {$n in {m0 m1 m2}} { pas::label $n m2 $a [expr {$yl($n)-0.25}] [expr {$a+0.5}] [expr {$yl($n)+0.25}] }
    }

    # ---- ports, in the subckt's order (OUTP OUTN B0 B1 B2 VDD VSS) ----
    pas::port OUTP m4 -33.0 [expr {$ytopb-2.0}] -27.0 $ytopb 1
    pas::port OUTN m4 27.0 [expr {$ytopb-2.0}] 33.0 $ytopb 2
    for {set k 0} {$k < 3} {incr k} {
        pas::port B$k m2 $xl [expr {$yl(B$k)-0.25}] [expr {$xl+0.5}] [expr {$yl(B$k)+0.25}] [expr {3+$k}]
    }
    pas::port VDD m2 $xl [expr {$yl(VDD)-0.4}] [expr {$xl+0.5}] [expr {$yl(VDD)+0.4}] 6
    pas::port VSS m2 $xl [expr {$yl(VSS)-0.4}] [expr {$xl+0.5}] [expr {$yl(VSS)+0.4}] 7

    set bb(xl) $xl
    set bb(xr) $xr
    set bb(ytop) $ytopb
    set bb(ybot) $ybotb
    foreach n {VSS VDD VSSt B0 B1 B2} { set bb(y$n) $yl($n) }
}

# ---- place_passive: XVAR and XBANK below y = -10, pads ----
# Called with the top cell (vco_core) in edit. Hand-over pads on met4:
# OUTP/OUTN at x = -+30, VSS at -+60, VDD at -+90 (top edge, y -16..-10);
# VCTRL, VREF, B0-B2 on the bottom edge.
proc pas::pad {net x y} {
    pas::rect m4 [expr {$x-3}] [expr {$y-3}] [expr {$x+3}] [expr {$y+3}]
    pas::label $net m4 [expr {$x-3}] [expr {$y-3}] [expr {$x+3}] [expr {$y+3}]
    variable pads
    lappend pads [list $net $x $y]
}

# via stack from met4 down to met2 (m3 pad between)
proc pas::stack42 {x y} {
    pas::v3 $x $y
    pas::v2 $x $y
}

proc place_passive {} {
    set top [cellname list self]
    set pas::pads {}
    pas::draw_varactor_array
    pas::draw_band_bank
    load $top
    units microns
    snap internal
    upvar #0 pas::va va pas::bb bb

    # ---- instances ----
    set dyb [expr {-18.0 - $bb(ytop)}]
    box values 0 0 0 0
    getcell vco_band_bank child 0 0 parent 0 $dyb
    identify XBANK
    select clear
    set ybb [expr {$bb(ybot) + $dyb}]
    set dyv [expr {$ybb - 3.0 - $va(ytop)}]
    box values 0 0 0 0
    getcell vco_varactor_array child 0 0 parent 0 $dyv
    identify XVAR
    select clear

    # ---- tank: trunks up to the pads, down to the array's bars ----
    set ybar [expr {$va(ybar) + $dyv}]
    foreach side {-1 1} net {OUTP OUTN} {
        set x [expr {$side*30.0}]
        pas::rect m4 [expr {$x-3}] [expr {-18.0-0.1}] [expr {$x+3}] -10.0
        pas::pad $net $x -13.0
        pas::rect m4 [expr {$x-3}] [expr {$ybar-0.5}] [expr {$x+3}] [expr {$ybb+0.1}]
        pas::v3 [expr {$x-2}] $ybar
        pas::v3 $x $ybar
        pas::v3 [expr {$x+2}] $ybar
    }

    # ---- supplies: pads down to the bank's lines and the array's ports ----
    set xlo [expr {min($bb(xl), $va(xl)) - 2.0}]
    set xhi [expr {$bb(xr) + 2.0}]
    foreach side {-1 1} xe [list $xlo $xhi] {
        set sx [expr {$side*60.0}]
        set dx [expr {$side*90.0}]
        pas::pad VSS $sx -13.0
        pas::pad VDD $dx -13.0
        pas::stack42 $sx -12.0
        pas::stack42 $dx -14.5
        set xs $xe
        set xd [expr {$xe + $side*1.5}]
        pas::wire m2 0.8 $sx -12.0 $xs -12.0
        pas::wire m2 0.8 $dx -14.5 $xd -14.5
        set yvss [expr {$bb(yVSS) + $dyb}]
        set yvdd [expr {$bb(yVDD) + $dyb}]
        set bx [expr {$side < 0 ? $bb(xl) : $bb(xr)}]
        pas::v1 $xs -12.0
        pas::v1 $xd -14.5
        if {$side < 0} {
            set yv [expr {$va(yVSS) + $dyv}]
            set yd [expr {$va(yVD) + $dyv}]
            pas::wire m1 0.6 $xs -12.0 $xs $yv
            pas::wire m1 0.6 $xd -14.5 $xd $yd
            pas::v1 $xs $yv; pas::wire m2 0.8 $xs $yv $va(xl) $yv
            pas::v1 $xd $yd; pas::wire m2 0.8 $xd $yd $va(xl) $yd
        } else {
            pas::wire m1 0.6 $xs -12.0 $xs $yvss
            pas::wire m1 0.6 $xd -14.5 $xd $yvdd
        }
        pas::v1 $xs $yvss; pas::wire m2 0.8 $xs $yvss $bx $yvss
        pas::v1 $xd $yvdd; pas::wire m2 0.8 $xd $yvdd $bx $yvdd
    }

    # ---- bottom edge: VCTRL on the axis, VREF under its riser, B0-B2 left ----
    set ybot [expr {$va(ybot) + $dyv}]
    set yp [expr {$ybot - 5.0}]
    set yvc [expr {$va(yVC) + $dyv}]
    pas::v2 0 $yvc
    pas::wire m3 0.8 0 $yvc 0 $yp
    pas::v3 0 $yp
    pas::pad VCTRL 0 $yp
    set xv $va(vref_x)
    pas::wire m3 0.6 $xv $ybot $xv $yp
    pas::v3 $xv $yp
    pas::pad VREF $xv $yp
    for {set k 0} {$k < 3} {incr k} {
        set xb [expr {$xlo - 3.0 - $k*1.0}]
        set yb [expr {$bb(yB$k) + $dyb}]
        pas::wire m2 0.5 $bb(xl) $yb $xb $yb
        pas::v1 $xb $yb
        set xp [expr {$xlo - 12.0 - $k*10.0}]
        pas::wire m1 0.4 $xb $yb $xb [expr {$yp + 4.0 + $k}]
        pas::v1 $xb [expr {$yp + 4.0 + $k}]
        pas::wire m2 0.5 $xb [expr {$yp + 4.0 + $k}] $xp [expr {$yp + 4.0 + $k}]
        pas::v2 $xp [expr {$yp + 4.0 + $k}]
        pas::wire m3 0.6 $xp [expr {$yp + 4.0 + $k}] $xp $yp
        pas::v3 $xp $yp
        pas::pad B$k $xp $yp
    }
    # outline: both instances, the pads and the supply risers
    set ol {}
    foreach i {XVAR XBANK} {
        select cell $i
        lappend ol [box values]
        select clear
    }
    lassign [lindex $ol 0] ax1 ay1 ax2 ay2
    lassign [lindex $ol 1] bx1 by1 bx2 by2
    set pas::blocks [dict create XVAR [lindex $ol 0] XBANK [lindex $ol 1]]
    set pas::outline [list [expr {min($ax1,$bx1,$xlo-35.0)}] [expr {$yp-3.0}] \
        [expr {max($ax2,$bx2,$xhi+0.3)}] -10.0]
    return $pas::pads
}
