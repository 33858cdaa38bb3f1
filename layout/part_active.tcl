# ----------------------------------------------------------------------
# part_active: vco_gm, vco_tail, vco_enable and their placement
# ----------------------------------------------------------------------
# Magic Tcl, sourced with the sky130A rc file. Units um, on the 5 nm grid.
# Sizes come from each block's spice file; wiring is drawn here.

namespace eval act {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ---- grid and paint: internal units (5 nm) inside, the caller's kept
proc act::grid_in {} {
    set saved [list [lindex [units] 0] [snap list]]
    units internal
    snap internal
    return $saved
}
proc act::grid_out {saved} {
    units [lindex $saved 0]
    snap [lindex $saved 1]
}
proc act::i {v} { return [expr {int(round($v * 200.0))}] }
proc act::bx {x1 y1 x2 y2} {
    box values [act::i $x1] [act::i $y1] [act::i $x2] [act::i $y2]
}
proc act::R {layer x1 y1 x2 y2} {
    act::bx $x1 $y1 $x2 $y2
    paint $layer
}
# plain label of a net on a drawn shape
proc act::L {net layer x1 y1 x2 y2} {
    act::bx $x1 $y1 $x2 $y2
    label $net c $layer
}
# port label, in the subckt's order
proc act::P {net idx layer x1 y1 x2 y2} {
    act::L $net $layer $x1 $y1 $x2 $y2
    port make $idx
}
proc act::V1 {x y} { act::R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }

# ---- sizes from the block's spice file: dict name -> {nets model params}
proc act::devices {cell} {
    variable root
    set fn [file join $root spice $cell.spice]
    set fh [open $fn]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set in 0
    set devs [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set in [expr {$name eq $cell}]
            continue
        }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        set tok [regexp -all -inline {\S+} $line]
        set params [dict create]
        set plain {}
        foreach t $tok {
            if {[regexp {^(\w+)=(\S+)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend plain $t
            }
        }
        set name [lindex $plain 0]
        set model [lindex $plain end]
        if {![string match -nocase X* $name] || [llength $plain] < 4} {
            error "act::devices: can't read in $fn: $line"
        }
        if {[string match *fet* $model]} {
            foreach k {w l nf} {
                if {![dict exists $params $k]} { error "act::devices: no $k in $fn: $line" }
            }
        } elseif {[string match *res_* $model]} {
            if {![dict exists $params l]} { error "act::devices: no l in $fn: $line" }
        } else {
            error "act::devices: unknown device in $fn: $line"
        }
        dict set devs $name [dict create nets [lrange $plain 1 end-1] model $model params $params]
    }
    if {[dict size $devs] == 0} { error "act::devices: no subckt $cell in $fn" }
    return $devs
}
proc act::par {devs name key} {
    if {![dict exists $devs $name]} { error "act: device $name not in the netlist" }
    return [dict get $devs $name params $key]
}

# ---- one MOS from the kit's generator, centred at (x, y), with its straps
# Gates: poly and met1 bars over the top and bottom contact rows.
# Strips: even j source, odd j drain (drain inside); via1 to a met2 bar,
# drain over the half dhalf (top/bot), source over the other half.
# Returns the strap geometry.
proc act::mos {devs inst x y {dhalf top} {half 0} {drange {}}} {
    set model [dict get $devs $inst model]
    set nf [act::par $devs $inst nf]
    set L  [act::par $devs $inst l]
    set W  [expr {[act::par $devs $inst w] / double($nf)}]
    set Wg [expr {round($W * 200.0) / 200.0}]
    if {abs($Wg - $W) > 0.001 * $W} { error "act::mos: $inst: finger width $W off the 5 nm grid" }
    set W $Wg
    set pfet [string match *pfet* $model]
    # half: met1 on each strip over its own bar's half only (less
    # drain-source metal coupling); for fingers of 4 um and more
    set gen {}
    if {$half} {
        if {$W < 4.0} { error "act::mos: $inst: half straps need fingers of 4 um or more" }
        set gen [expr {$dhalf eq "top" ? {viadrn +45 viasrc -45} : {viadrn -45 viasrc +45}}]
    }
    box values 0 0 0 0
    magic::gencell sky130::$model $inst w $W l $L nf $nf guard 1 \
        viagb 100 viagt 100 {*}$gen
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {[act::i $x] - ($x2 - $x1) / 2}] [expr {[act::i $y] - ($y2 - $y1) / 2}]
    select clear
    # finger pitch and gate contact offset (the generator's rules)
    set dx  [expr {$L < 0.19 ? 0.48 : $L + 0.29}]
    set gpc [expr {$pfet ? 0.32 : 0.275}]
    set h   [expr {$W / 2.0}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} { lappend xs [expr {$x + ($j - $nf / 2.0) * $dx}] }
    set xl [lindex $xs 0]; set xr [lindex $xs end]
    # gate bars
    set pw [expr {$L < 0.33 ? 0.165 : $L / 2.0}]
    set mw [expr {$L < 0.33 ? 0.145 : $L / 2.0 - 0.02}]
    set gx1 [expr {$xl + $dx / 2.0 - $pw}]; set gx2 [expr {$xr - $dx / 2.0 + $pw}]
    set mx1 [expr {min($xl + $dx / 2.0 - $mw, $x - 0.2)}]; set mx2 [expr {max($xr - $dx / 2.0 + $mw, $x + 0.2)}]
    set gt [expr {$y + $h + $gpc}]
    set gb [expr {$y - $h - $gpc}]
    act::R poly $gx1 [expr {$y + $h + 0.075}] $gx2 [expr {$gt + 0.165}]
    act::R poly $gx1 [expr {$gb - 0.165}] $gx2 [expr {$y - $h - 0.075}]
    act::R metal1 $mx1 [expr {$gt - 0.13}] $mx2 [expr {$gt + 0.13}]
    act::R metal1 $mx1 [expr {$gb - 0.13}] $mx2 [expr {$gb + 0.13}]
    # source/drain bars
    # wide bars (over 3 um) keep 0.28 um from other met2
    set gi [expr {$half ? 0.12 : ($h > 3.0 ? 0.15 : 0.07)}]
    set go [expr {$h > 3.0 ? 0.16 : 0.03}]
    # met1 of a half strap: the generator's, from 0.1 um off the centre
    set m1 [expr {round(($h - 0.145 - 0.45 * ($W - 0.12) - 0.06) * 200.0) / 200.0 - 0.02}]
    set up [list [expr {$y + $gi}] [expr {$y + $h - $go}]]
    set dn [list [expr {$y - $h + $go}] [expr {$y - $gi}]]
    if {$dhalf eq "top"} { set dr $up; set sr $dn } else { set dr $dn; set sr $up }
    # drange: drain bar over that band only (under its own met3 track)
    if {[llength $drange] == 2} { set dr $drange }
    set j 0
    foreach xj $xs {
        set r [expr {$j % 2 ? $dr : $sr}]
        if {!$half} {
            act::R metal1 [expr {$xj - 0.13}] [expr {$y - $h}] [expr {$xj + 0.13}] [expr {$y + $h}]
        } elseif {[lindex $r 0] > $y} {
            act::R metal1 [expr {$xj - 0.13}] [expr {$y + $m1}] [expr {$xj + 0.13}] [expr {$y + $h}]
        } else {
            act::R metal1 [expr {$xj - 0.13}] [expr {$y - $h}] [expr {$xj + 0.13}] [expr {$y - $m1}]
        }
        act::R via1 [expr {$xj - 0.13}] [lindex $r 0] [expr {$xj + 0.13}] [lindex $r 1]
        incr j
    }
    act::R metal2 [expr {$xl - 0.18}] [lindex $sr 0] [expr {$xr + 0.18}] [lindex $sr 1]
    set xdl [lindex $xs [expr {$nf % 2 ? "end" : "end-1"}]]
    act::R metal2 [expr {[lindex $xs 1] - 0.18}] [lindex $dr 0] [expr {$xdl + 0.18}] [lindex $dr 1]
    # guard ring centre lines
    set rx [expr {$nf * $dx / 2.0 + 0.57}]
    set ry [expr {$h + $gpc + 0.51}]
    return [dict create x $x y $y W $W L $L nf $nf dx $dx xs $xs xl $xl xr $xr \
        mx1 $mx1 mx2 $mx2 gt $gt gb $gb dr $dr sr $sr rx $rx ry $ry]
}

# via1 + met2 rail on a guard ring side (top/bot), whole ring width
proc act::ringrail {m side} {
    set x [dict get $m x]; set y [dict get $m y]
    set rx [dict get $m rx]; set ry [dict get $m ry]
    set yr [expr {$side eq "top" ? $y + $ry : $y - $ry}]
    act::R metal1 [expr {$x - $rx + 0.3}] [expr {$yr - 0.15}] [expr {$x + $rx - 0.3}] [expr {$yr + 0.15}]
    act::R via1 [expr {$x - $rx + 0.4}] [expr {$yr - 0.13}] [expr {$x + $rx - 0.4}] [expr {$yr + 0.13}]
    act::R metal2 [expr {$x - $rx}] [expr {$yr - 0.15}] [expr {$x + $rx}] [expr {$yr + 0.15}]
    return $yr
}

# via1 on a gate bar at x, met2 stub to y2, via2 onto met3 there
proc act::gatestub {m side x y2} {
    set yg [dict get $m [expr {$side eq "top" ? "gt" : "gb"}]]
    act::V1 $x $yg
    set e1 [expr {$y2 < $yg ? 0.13 : 0.25}]
    set e2 [expr {$y2 < $yg ? 0.25 : 0.13}]
    act::R metal2 [expr {$x - 0.2}] [expr {min($yg, $y2) - $e2}] [expr {$x + 0.2}] [expr {max($yg, $y2) + $e1}]
    act::R via2 [expr {$x - 0.14}] [expr {$y2 - 0.14}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
}

# drain track O (channel side) or I (source side) of a tank net, by side
proc act::tnet {side t} {
    return [expr {($side eq "L") == ($t eq "O") ? "OUTP" : "OUTN"}]
}

# ======================================================================
# vco_gm: ABBA quads, pfets over nfets, cross-coupling in the channel
# ======================================================================
proc act::draw_gm {} {
    set d [act::devices vco_gm]
    load vco_gm
    set su [act::grid_in]
    # the schematic's nets: drain, gate (the cross-coupling)
    set dn [dict create XM1Pa OUTP XM2Pa OUTN XM2Pb OUTN XM1Pb OUTP \
                        XM1Na OUTP XM2Na OUTN XM2Nb OUTN XM1Nb OUTP]
    set gn [dict create XM1Pa OUTN XM2Pa OUTP XM2Pb OUTP XM1Pb OUTN \
                        XM1Na OUTN XM2Na OUTP XM2Nb OUTP XM1Nb OUTN]
    set mp [dict create]; set mn [dict create]
    foreach {a b} {XM1Pa XM1Pb XM1Pa XM2Pa XM1Pa XM2Pb XM1Na XM1Nb XM1Na XM2Na XM1Na XM2Nb} {
        foreach k {w l nf} {
            if {[act::par $d $a $k] != [act::par $d $b $k]} { error "draw_gm: $b differs from $a" }
        }
    }
    set nfp [act::par $d XM1Pa nf]; set nfn [act::par $d XM1Na nf]
    # device pitch: ring, then 0.7 um (tap spacing and n-well fill)
    set pp [expr {$nfp * 0.48 + 1.14 + 0.7}]
    set pn [expr {$nfn * 0.48 + 1.14 + 0.7}]
    set wp [expr {[act::par $d XM1Pa w] / double($nfp)}]
    set wn [expr {[act::par $d XM1Na w] / double($nfn)}]
    # rows: 2.2 um between rings, room for the two channel lines
    set yn 0.0
    set yp [expr {$wn / 2.0 + 0.275 + 0.51 + 2.2 + $wp / 2.0 + 0.32 + 0.51}]
    # met3 tracks: pfet drains low half (OUTP/OUTN), sources high (VP);
    # nfet drains high half, sources low (TAIL); drain tracks 0.8 um
    # apart (less OUTP-OUTN coupling), 0.3 um from the sources
    set hp [expr {$wp / 2.0}]; set hn [expr {$wn / 2.0}]
    set a [expr {$yp - $hp + 0.03}]; set b [expr {$yp - 0.15}]; set c [expr {($a + $b) / 2.0}]
    set pA [list $a [expr {$c - 0.4}]]
    set pB [list [expr {$c + 0.4}] $b]
    set pS [list [expr {$yp + 0.15}] [expr {$yp + $hp - 0.03}]]
    set a [expr {$yn + 0.15}]; set b [expr {$yn + $hn - 0.03}]; set c [expr {($a + $b) / 2.0}]
    set nB [list $a [expr {$c - 0.4}]]
    set nA [list [expr {$c + 0.4}] $b]
    set nS [list [expr {$yn - $hn + 0.03}] [expr {$yn - 0.15}]]
    # drain tracks: O next to the channel, I next to the sources; each
    # cut at x = 0 and swapped across it (left O OUTP, I OUTN; right O
    # OUTN, I OUTP), so that OUTP and OUTN see the same neighbours
    set trk [dict create P,O $pA P,I $pB N,O $nA N,I $nB P,S $pS N,S $nS]
    # devices; each drain bar under its own net's track only
    foreach r {P N} names {{XM1Pa XM2Pa XM2Pb XM1Pb} {XM1Na XM2Na XM2Nb XM1Nb}} \
            pitch [list $pp $pn] yr [list $yp $yn] dh {bot top} {
        set k -1.5
        foreach n $names {
            set x [expr {$k * $pitch}]
            set side [expr {$x < 0 ? "L" : "R"}]
            set t [expr {[act::tnet $side O] eq [dict get $dn $n] ? "O" : "I"}]
            set m [act::mos $d $n $x $yr $dh 1 [dict get $trk $r,$t]]
            if {$r eq "P"} { dict set mp $n $m } else { dict set mn $n $m }
            set k [expr {$k + 1}]
        }
    }
    set xpl [expr {-2.0 * $pp}]; set xpr [expr {2.0 * $pp}]
    set xnl [expr {-2.0 * $pn}]; set xnr [expr {2.0 * $pn}]
    set m0 [dict get $mp XM1Pa]
    set ryp [dict get $m0 ry]
    set ryn [dict get [dict get $mn XM1Na] ry]
    # n-well over the pfet row, gaps included
    act::R nwell [expr {$xpl + 0.35 - 0.265}] [expr {$yp - $ryp - 0.265}] \
        [expr {$xpr - 0.35 + 0.265}] [expr {$yp + $ryp + 0.265}]
    foreach r {P N} x1 [list $xpl $xnl] x2 [list $xpr $xnr] {
        foreach t {O I} {
            lassign [dict get $trk $r,$t] b1 b2
            act::R metal3 [expr {$x1 + 0.3}] $b1 -0.3 $b2
            act::R metal3 0.3 $b1 [expr {$x2 - 0.3}] $b2
        }
        act::R metal3 [expr {$x1 + 0.3}] [lindex [dict get $trk $r,S] 0] \
            [expr {$x2 - 0.3}] [lindex [dict get $trk $r,S] 1]
    }
    lassign $pS ps1 ps2
    lassign $nS ns1 ns2
    # drains and sources onto their tracks
    foreach r {P N} mm [list $mp $mn] {
        dict for {n m} $mm {
            set net [dict get $dn $n]
            set side [expr {[dict get $m x] < 0 ? "L" : "R"}]
            set t [expr {[act::tnet $side O] eq $net ? "O" : "I"}]
            lassign [dict get $trk $r,$t] b1 b2
            set x1 [expr {[lindex [dict get $m xs] 1] - 0.1}]
            set x2 [expr {[lindex [dict get $m xs] end-1] + 0.1}]
            act::R via2 $x1 [expr {$b1 + 0.06}] $x2 [expr {$b2 - 0.06}]
            lassign [dict get $trk $r,S] s1 s2
            act::R via2 [expr {[dict get $m xl] - 0.1}] [expr {$s1 + 0.06}] \
                [expr {[dict get $m xr] + 0.1}] [expr {$s2 - 0.06}]
        }
    }
    # channel: two met3 lines, swapped at x = 0 like the tracks (left:
    # OUTN next to the pfets, OUTP next to the nfets); OUTN crosses on a
    # met3 jog, OUTP on a met4 bridge
    set cb [expr {$yn + $ryn + 0.2}]
    set ct [expr {$yp - $ryp - 0.2}]
    set cm [expr {($cb + $ct) / 2.0}]
    set lnU [list [expr {$cm + 0.5}] [expr {$cm + 1.4}]]   ;# 1 um apart
    set lnL [list [expr {$cm - 1.4}] [expr {$cm - 0.5}]]
    set ln [dict create L,OUTN $lnU L,OUTP $lnL R,OUTP $lnU R,OUTN $lnL]
    act::R metal3 [expr {$xpl + 0.3}] [lindex $lnU 0] 0.35 [lindex $lnU 1]
    act::R metal3 -0.35 [lindex $lnL 0] 0.35 [lindex $lnU 1]
    act::R metal3 -0.35 [lindex $lnL 0] [expr {$xpr - 0.3}] [lindex $lnL 1]
    act::R metal3 [expr {$xpl + 0.3}] [lindex $lnL 0] -0.95 [lindex $lnL 1]
    act::R metal3 0.95 [lindex $lnU 0] [expr {$xpr - 0.3}] [lindex $lnU 1]
    act::R metal4 -1.9 [lindex $lnL 0] 1.9 [lindex $lnU 1]
    act::R via3 -1.85 [expr {[lindex $lnL 0] + 0.06}] -1.05 [expr {[lindex $lnL 1] - 0.06}]
    act::R via3 1.05 [expr {[lindex $lnU 0] + 0.06}] 1.85 [expr {[lindex $lnU 1] - 0.06}]
    # cross-coupling: each gate bar onto its net's channel line, none
    # by the crossing (an nfet stub keeps 1 um from every
    # pfet stub)
    set taken {}
    foreach side {bot top} mm [list $mp $mn] {
        dict for {n m} $mm {
            set net [dict get $gn $n]
            set ll [dict get $ln [expr {[dict get $m x] < 0 ? "L" : "R"}],$net]
            set yc [expr {([lindex $ll 0] + [lindex $ll 1]) / 2.0}]
            set xs [dict get $m xs]
            # every 10 fingers (4.8 um): low gate resistance
            for {set j 5} {$j < [llength $xs] - 1} {incr j 10} {
                set ok 1
                foreach jj [expr {$side eq "top" ? {0 -1 1 -2 2 -3 3} : 0}] {
                    set xg [expr {[lindex $xs [expr {$j + $jj}]] + [dict get $m dx] / 2.0}]
                    set ok [expr {abs($xg) > 2.5}]
                    foreach t $taken { if {abs($t - $xg) < 1.0} { set ok 0 } }
                    if {$ok} break
                }
                if {!$ok} continue
                if {$side eq "bot"} { lappend taken $xg }
                act::gatestub $m $side $xg $yc
            }
        }
    }
    # tank straps on met4, 6 um wide: OUTP at -30 and +10, OUTN at +30
    # and -10; each onto its net's tracks on its side and channel line
    set sy1 [lindex $nB 0]; set sy2 [lindex $pB 1]
    foreach xc {-30.0 -10.0 10.0 30.0} net {OUTP OUTN OUTP OUTN} {
        set side [expr {$xc < 0 ? "L" : "R"}]
        act::R metal4 [expr {$xc - 3.0}] $sy1 [expr {$xc + 3.0}] $sy2
        set ys {}
        foreach r {P N} {
            set t [expr {[act::tnet $side O] eq $net ? "O" : "I"}]
            lappend ys [dict get $trk $r,$t]
        }
        lappend ys [dict get $ln $side,$net]
        foreach yy $ys {
            act::R via3 [expr {$xc - 2.8}] [expr {[lindex $yy 0] + 0.06}] \
                [expr {$xc + 2.8}] [expr {[lindex $yy 1] - 0.06}]
        }
    }
    # supply rails on the rings
    set yv 0; set ys 0
    dict for {n m} $mp { set yv [act::ringrail $m top] }
    dict for {n m} $mn { set ys [act::ringrail $m bot] }
    act::R metal2 [expr {$xpl + 0.35}] [expr {$yv - 0.15}] [expr {$xpr - 0.35}] [expr {$yv + 0.15}]
    act::R metal2 [expr {$xnl + 0.35}] [expr {$ys - 0.15}] [expr {$xnr - 0.35}] [expr {$ys + 0.15}]
    # ports, in the subckt's order: OUTP OUTN TAIL VP VDD VSS
    act::P OUTP 1 metal4 -33 $sy1 -27 $sy2
    act::P OUTN 2 metal4 27 $sy1 33 $sy2
    act::P TAIL 3 metal3 [expr {$xnl + 0.3}] $ns1 [expr {$xnr - 0.3}] $ns2
    act::P VP   4 metal3 [expr {$xpl + 0.3}] $ps1 [expr {$xpr - 0.3}] $ps2
    act::P VDD  5 metal2 [expr {$xpl + 0.35}] [expr {$yv - 0.15}] [expr {$xpr - 0.35}] [expr {$yv + 0.15}]
    act::P VSS  6 metal2 [expr {$xnl + 0.35}] [expr {$ys - 0.15}] [expr {$xnr - 0.35}] [expr {$ys + 0.15}]
    act::grid_out $su
}

# metal1 patch and via1 on a ring side (top/bot) over [x1, x2]; met2 above
proc act::ringtap {m side x1 x2} {
    set yr [expr {$side eq "top" ? [dict get $m y] + [dict get $m ry] : [dict get $m y] - [dict get $m ry]}]
    act::R metal1 $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
    act::R via1 [expr {$x1 + 0.05}] [expr {$yr - 0.13}] [expr {$x2 - 0.05}] [expr {$yr + 0.13}]
    act::R metal2 $x1 [expr {$yr - 0.15}] $x2 [expr {$yr + 0.15}]
    return $yr
}
# met2 strap from a device's source bar to its ring (body tie)
proc act::srctie {m side x} {
    lassign [dict get $m sr] s1 s2
    set yr [act::ringtap $m $side [expr {$x - 0.4}] [expr {$x + 0.4}]]
    if {$side eq "bot"} {
        act::R metal2 [expr {$x - 0.4}] [expr {$yr - 0.15}] [expr {$x + 0.4}] [expr {$s1 + 0.3}]
    } else {
        act::R metal2 [expr {$x - 0.4}] [expr {$s2 - 0.3}] [expr {$x + 0.4}] [expr {$yr + 0.15}]
    }
}
# via2 over a device's drain or source bar, inside met3 [y1, y2]
proc act::v2bar {m which y1 y2} {
    set xs [dict get $m xs]
    if {$which eq "d"} {
        set xdl [lindex $xs [expr {[dict get $m nf] % 2 ? "end" : "end-1"}]]
        set x1 [expr {[lindex $xs 1] - 0.15}]; set x2 [expr {$xdl + 0.15}]
    } else {
        set x1 [expr {[lindex $xs 0] - 0.1}]; set x2 [expr {[lindex $xs end] + 0.1}]
    }
    # inside both the met3 and the device's own bar
    lassign [dict get $m [expr {$which eq "d" ? "dr" : "sr"}]] b1 b2
    set y1 [expr {max($y1 + 0.06, $b1 + 0.05)}]
    set y2 [expr {min($y2 - 0.06, $b2 - 0.05)}]
    act::R via2 $x1 $y1 $x2 $y2
}
# join drain and source bars (MOS capacitor, dummy)
proc act::sdshort {m} {
    set y [dict get $m y]
    act::R metal2 [expr {[dict get $m xl] - 0.18}] [expr {$y - 0.2}] [expr {[dict get $m xr] + 0.18}] [expr {$y + 0.2}]
}
# gate bar of a device onto a met2 stub up/down to y2 (no via2)
proc act::gate2 {m side x y2} {
    set yg [dict get $m [expr {$side eq "top" ? "gt" : "gb"}]]
    act::V1 $x $yg
    act::R metal2 [expr {$x - 0.2}] [expr {min($yg, $y2) - 0.15}] [expr {$x + 0.2}] [expr {max($yg, $y2) + 0.15}]
}

# ======================================================================
# vco_tail: 1:20 mirror row with end dummies, switch, ENB driver, RDS
# ======================================================================
proc act::draw_tail {} {
    set d [act::devices vco_tail]
    load vco_tail
    set su [act::grid_in]
    # unit row: dummy, 25 units (XMR in the middle, XMD spread), dummy
    set nfu [act::par $d XMR nf]
    foreach n [concat XMR XMD1 XMD2 XMD3 XMD4 [lmap k {01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20} {string cat XMO $k}]] {
        foreach k {w l nf} {
            if {[act::par $d $n $k] != [act::par $d XMR $k]} { error "draw_tail: $n differs from XMR" }
        }
    }
    dict set d XDUML [dict create nets {VSS VSS VSS VSS} model [dict get $d XMR model] params [dict get $d XMR params]]
    dict set d XDUMR [dict get $d XDUML]
    set order {XDUML XMO01 XMO02 XMO03 XMD1 XMO04 XMO05 XMO06 XMO07 XMO08 XMD2 XMO09 XMO10
               XMR XMO11 XMO12 XMD3 XMO13 XMO14 XMO15 XMO16 XMO17 XMD4 XMO18 XMO19 XMO20 XDUMR}
    set Lu [act::par $d XMR l]
    set dxu [expr {$Lu < 0.19 ? 0.48 : $Lu + 0.29}]
    set pu [expr {$nfu * $dxu + 1.14 + 0.7}]   ;# ring + 0.7 um
    set wu [expr {[act::par $d XMR w] / double($nfu)}]
    set hu [expr {$wu / 2.0}]
    set nu [llength $order]
    set k 0
    set mu [dict create]
    foreach n $order {
        dict set mu $n [act::mos $d $n [expr {($k - ($nu - 1) / 2.0) * $pu}] 0.0 top]
        incr k
    }
    set m0 [dict get $mu XMR]
    set ry [dict get $m0 ry]
    set xL [expr {-$nu * $pu / 2.0 + 0.35}]; set xR [expr {-$xL}]
    # met3 buses: D over the top half, ENB below it; VSS over the low half
    set bD   [list [expr {$hu / 2.0}] [expr {$hu - 0.03}]]
    set bENB [list 0.25 [expr {$hu / 2.0 - 0.45}]]
    set bVSS [list [expr {-$ry - 0.215}] -0.25]
    act::R metal3 $xL [lindex $bD 0] $xR [lindex $bD 1]
    act::R metal3 $xL [lindex $bVSS 0] $xR [lindex $bVSS 1]
    set xe1 [expr {[dict get [dict get $mu XMD1] xl] - 0.5}]
    set xe2 [expr {[dict get [dict get $mu XMD4] xr] + 0.5}]
    act::R metal3 $xe1 [lindex $bENB 0] $xe2 [lindex $bENB 1]
    # ring ties: met1 line over the top sides, met2 rail (VSS) over the bottom
    act::R metal1 [expr {$xL - 0.35}] [expr {$ry - 0.15}] [expr {$xR + 0.35}] [expr {$ry + 0.15}]
    dict for {n m} $mu { act::ringrail $m bot }
    act::R metal2 [expr {$xL - 0.3}] [expr {-$ry - 0.15}] [expr {$xR + 0.3}] [expr {-$ry + 0.15}]
    for {set k 1} {$k < $nu} {incr k} {
        set xg [expr {$xL - 0.35 + $k * $pu}]
        act::R via2 [expr {$xg - 0.3}] [expr {-$ry - 0.14}] [expr {$xg + 0.3}] [expr {-$ry + 0.14}]
    }
    # IREF: met2 rail over the bottom gate bars of the 25 units
    set gb [dict get $m0 gb]
    set xi1 [expr {$xL - 6.0}]   ;# port column clear of the row
    act::R metal2 $xi1 [expr {$gb - 0.15}] [expr {[dict get [dict get $mu XMO20] xr] + 0.3}] [expr {$gb + 0.15}]
    foreach n $order {
        set m [dict get $mu $n]
        if {[string match XDUM* $n]} {
            # dummy: gate to its ring, drain and source to VSS
            set x [dict get $m x]
            act::R metal1 [expr {$x - 0.5}] [dict get $m gt] [expr {$x + 0.5}] $ry
            act::sdshort $m
            act::v2bar $m s {*}$bVSS
            continue
        }
        act::R via1 [expr {[dict get $m mx1] + 0.1}] [expr {$gb - 0.13}] [expr {[dict get $m mx2] - 0.1}] [expr {$gb + 0.13}]
        switch -glob $n {
            XMO* { act::v2bar $m d {*}$bD; act::v2bar $m s {*}$bVSS }
            XMD* { act::sdshort $m; act::v2bar $m d {*}$bENB }
            XMR  { act::v2bar $m s {*}$bVSS }
        }
    }
    # second row: ENB inverter, RDS over XMR, switch
    set ymsw [expr {$ry + 2.0 + 3.3}]   ;# 2 um ring gap: DREF, ENB, D
    set y2 [expr {round($ymsw * 20) / 20.0}]
    set mIN [act::mos $d XIN -12.0 $y2 top]
    set mIP [act::mos $d XIP -20.0 $y2 top]
    set xsw 14.0   ;# clear of the tank straps (27-33 um)
    set mSW [act::mos $d XMSW $xsw $y2 top]
    # RDS: res_high_po, vertical, centred on x = 0
    box values 0 0 0 0
    magic::gencell sky130::[dict get $d XRDS model] XRDS l [act::par $d XRDS l] guard 0
    select cell XRDS
    lassign [box values] x1 y1 x2 y2b
    move to [expr {-($x2 - $x1) / 2}] [expr {[act::i $y2] - ($y2b - $y1) / 2}]
    select clear
    set rl [expr {[act::par $d XRDS l] / 2.0 + 0.8}]
    # terminals: met1 pads, via1, met2
    foreach s {1 -1} {
        set yt [expr {$y2 + $s * ($rl - 0.2)}]
        act::R metal1 -0.15 [expr {$yt - 0.3}] 0.15 [expr {$yt + 0.3}]
        act::R via1 -0.13 [expr {$yt - 0.2}] 0.13 [expr {$yt + 0.2}]
    }
    set yrt [expr {$y2 + $rl - 0.2}]
    set yrb [expr {$y2 - $rl + 0.2}]
    # DREF: XMR drain bar up to RDS's lower end
    act::R metal2 -0.5 [lindex $bD 0] 0.5 [expr {$yrb + 0.3}]
    # IREF: RDS's upper end down the gap beside XMR onto the gate rail;
    # the rail runs out to the left side (port)
    set xir [expr {$pu / 2.0}]
    act::R metal2 -0.3 [expr {$yrt - 0.3}] [expr {$xir + 0.25}] [expr {$yrt + 0.3}]
    act::R metal2 [expr {$xir - 0.25}] [expr {$gb - 0.15}] [expr {$xir + 0.25}] [expr {$yrt + 0.3}]
    act::R metal2 [expr {$xi1 - 0.3}] [expr {$gb - 0.15}] [expr {$xi1 + 0.3}] 2.3
    # ENB: inverter drains on a met3 line, met2 drop into the row's ENB bus
    set yE1 [expr {$y2 + 0.15}]; set yE2 [expr {$y2 + [dict get $mIN W] / 2.0 - 0.03}]
    act::R metal3 -21.5 $yE1 -10.5 $yE2
    act::v2bar $mIN d $yE1 $yE2
    act::v2bar $mIP d $yE1 $yE2
    set xE [expr {-2.5 * $pu}]
    act::R metal2 [expr {$xE - 0.25}] [expr {[lindex $bENB 1] - 0.6}] [expr {$xE + 0.25}] [expr {$yE2}]
    act::R via2 [expr {$xE - 0.14}] [expr {$yE2 - 0.4}] [expr {$xE + 0.14}] [expr {$yE2 - 0.12}]
    act::R via2 [expr {$xE - 0.14}] [expr {[lindex $bENB 1] - 0.5}] [expr {$xE + 0.14}] [expr {[lindex $bENB 1] - 0.22}]
    # inverter sources to their rings: XIN on VSS, XIP on VDD
    act::srctie $mIN bot -12.0
    act::srctie $mIP bot -20.0
    set yV [expr {$y2 - [dict get $mIP ry]}]
    act::ringtap $mIP bot -40.0 -20.0
    # row-2 nfet rings onto the row's met1 line (VSS)
    foreach m [list $mIN $mSW] xx [list -12.0 [expr {$xsw - 5.0}]] {
        act::R metal1 [expr {$xx - 0.3}] $ry [expr {$xx + 0.3}] [expr {[dict get $m y] - [dict get $m ry]}]
    }
    # switch: source (low half) to D, drain (high half) to TAIL
    lassign [dict get $mSW sr] s1 s2
    lassign [dict get $mSW dr] d1 d2
    set s2 [expr {$s2 - 0.08}]; set d1 [expr {$d1 + 0.08}]
    act::R metal3 [expr {[dict get $mSW xl] - 0.3}] $s1 [expr {[dict get $mSW xr] + 0.3}] $s2
    act::v2bar $mSW s $s1 $s2
    act::R metal3 [expr {$xsw - 1.5}] [lindex $bD 0] [expr {$xsw + 1.5}] $s2
    set yT [expr {$y2 + 8.0}]
    act::R metal3 [expr {[dict get $mSW xl] - 0.3}] $d1 [expr {[dict get $mSW xr] + 0.3}] $d2
    act::v2bar $mSW d $d1 $d2
    act::R metal3 [expr {$xsw - 1.5}] $d1 [expr {$xsw + 1.5}] $yT
    # EN: gates of XIP, XIN and XMSW on a met2 line above the row
    set yN [expr {$y2 + 4.5}]
    act::R metal2 -21.0 [expr {$yN - 0.25}] 40.0 [expr {$yN + 0.25}]
    act::gate2 $mIP top -20.0 $yN
    act::gate2 $mIN top -12.0 $yN
    foreach j {3 9 15 21} {
        act::gate2 $mSW top [expr {[lindex [dict get $mSW xs] $j] + 0.24}] $yN
    }
    # labels: internal nets, then ports TAIL IREF EN VDD VSS
    act::L D metal3 $xL [lindex $bD 0] $xR [lindex $bD 1]
    act::L ENB metal3 $xe1 [lindex $bENB 0] $xe2 [lindex $bENB 1]
    act::L DREF metal2 -0.5 [lindex $bD 0] 0.5 [expr {$yrb + 0.3}]
    act::P TAIL 1 metal3 [expr {$xsw - 1.5}] [expr {$yT - 1.0}] [expr {$xsw + 1.5}] $yT
    act::P IREF 2 metal2 [expr {$xi1 - 0.3}] 0.0 [expr {$xi1 + 0.3}] 2.0
    act::P EN   3 metal2 30.0 [expr {$yN - 0.25}] 40.0 [expr {$yN + 0.25}]
    act::P VDD  4 metal2 -40.0 [expr {$yV - 0.15}] -30.0 [expr {$yV + 0.15}]
    act::P VSS  5 metal2 [expr {$xL - 0.3}] [expr {-$ry - 0.15}] [expr {$xR + 0.3}] [expr {-$ry + 0.15}]
    act::grid_out $su
}

# met2 exit from a device's top-half or bottom-half bar to y2, via2 there
proc act::vexit {m half y2 {xpick mid}} {
    set y [dict get $m y]
    set dtop [expr {[lindex [dict get $m dr] 0] > $y}]
    set isdrain [expr {($half eq "top") == $dtop}]
    set xs [dict get $m xs]
    set cand {}
    for {set j [expr {$isdrain ? 1 : 0}]} {$j < [llength $xs]} {incr j 2} { lappend cand [lindex $xs $j] }
    set x [lindex $cand [expr {$xpick eq "mid" ? [llength $cand] / 2 : 0}]]
    lassign [dict get $m [expr {$isdrain ? "dr" : "sr"}]] b1 b2
    if {$y2 > $y} {
        act::R metal2 [expr {$x - 0.2}] [expr {$b2 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
    } else {
        act::R metal2 [expr {$x - 0.2}] [expr {$y2 - 0.3}] [expr {$x + 0.2}] [expr {$b1 + 0.3}]
    }
    act::R via2 [expr {$x - 0.14}] [expr {$y2 - 0.14}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
    return $x
}
# gate: top met1 bar carried left over the ring's side, via1, met2 to y2, via2
proc act::gexit {m y2} {
    set xg [expr {[dict get $m x] - [dict get $m rx] - 0.6}]
    set gt [dict get $m gt]
    act::R metal1 [expr {$xg - 0.2}] [expr {$gt - 0.13}] [dict get $m mx1] [expr {$gt + 0.13}]
    act::V1 $xg $gt
    act::R metal2 [expr {$xg - 0.2}] [expr {$gt - 0.15}] [expr {$xg + 0.2}] [expr {$y2 + 0.3}]
    act::R via2 [expr {$xg - 0.14}] [expr {$y2 - 0.14}] [expr {$xg + 0.14}] [expr {$y2 + 0.14}]
    return $xg
}
# ring tie: via1 where a met2 exit crosses the bottom ring side
proc act::ringvia {m x} {
    set yr [expr {[dict get $m y] - [dict get $m ry]}]
    act::R metal1 [expr {$x - 0.3}] [expr {$yr - 0.15}] [expr {$x + 0.3}] [expr {$yr + 0.15}]
    act::V1 $x $yr
}

# ======================================================================
# vco_enable: header row, logic row, RREP snake, hold switches
# ======================================================================
proc act::draw_enable {} {
    set d [act::devices vco_enable]
    load vco_enable
    set su [act::grid_in]
    # channels and rows (y): pads 0-2, supply tracks, logic row,
    # signal tracks, header row, VDD rail on top
    set yVSS 3.3; set yVDD 4.8
    set yB 11.2
    set tr [dict create EN 16.9 ENB 17.9 ENBF 18.9 END 19.9 VH 20.9 RX 21.9]
    # logic row: pfets left, hold switches beside RREP, nfets right
    set m [dict create]
    set upx {}
    set x -66.0
    foreach n {XIEP XIFP XNPA XNPB XREP} {
        set nf [act::par $d $n nf]
        set rx [expr {$nf * 0.48 / 2.0 + 0.57}]
        set x [expr {$x + 1.3 + $rx}]
        dict set m $n [act::mos $d $n $x $yB top]
        set x [expr {$x + $rx}]
    }
    set xpe [expr {$x + 0.35}]
    dict set m XHP [act::mos $d XHP -34.0 $yB bot]
    dict set m XHN [act::mos $d XHN 34.0 $yB bot]
    set x 36.4
    foreach n {XIEN XIFN XNNA XNNB XMRS} {
        set nf [act::par $d $n nf]
        set rx [expr {$nf * 0.48 / 2.0 + 0.57}]
        set x [expr {$x + 1.3 + $rx}]
        dict set m $n [act::mos $d $n $x $yB top]
        set x [expr {$x + $rx}]
    }
    # n-wells: the pfet group with XHP, and XHN alone
    set mh [dict get $m XHP]
    act::R nwell -65.0 [expr {$yB - 4.83 - 0.265}] [expr {-34.0 + [dict get $mh rx] + 0.265}] [expr {$yB + 4.83 + 0.265}]
    # gates, drains up; sources down onto the supply tracks (rings tied there)
    foreach {n g dn sn sup} {XIEP EN ENB - VDD  XIFP EN ENBF - VDD  XNPA ENBF - - VDD
                             XNPB ENB END - -   XREP VH VH - VDD
                             XIEN EN ENB - VSS  XIFN EN ENBF - VSS  XNNA ENB END - VSS
                             XNNB ENBF END - VSS  XMRS ENB RX - VSS} {
        set mm [dict get $m $n]
        lappend upx [act::gexit $mm [dict get $tr $g]]
        if {$dn ne "-"} { lappend upx [act::vexit $mm top [dict get $tr $dn]] }
        if {$sup ne "-"} {
            set xs [act::vexit $mm bot [expr {$sup eq "VDD" ? $yVDD : $yVSS}] first]
            act::ringvia $mm $xs
        }
    }
    # NX: XNPA drain to XNPB source, on met3 across the gap
    set ma [dict get $m XNPA]; set mb [dict get $m XNPB]
    lassign [dict get $ma dr] a1 a2
    lassign [dict get $mb sr] b1 b2
    set a1 [expr {$a1 + 0.1}]; set b2 [expr {$b2 - 0.1}]
    act::R metal3 [expr {[lindex [dict get $ma xs] 1] - 0.3}] $a1 [expr {[dict get $ma xr] + 0.9}] $a2
    act::v2bar $ma d $a1 $a2
    act::R metal3 [expr {[dict get $ma xr] + 0.3}] $b1 [expr {[dict get $ma xr] + 0.9}] $a2
    act::R metal3 [expr {[dict get $ma xr] + 0.3}] $b1 [expr {[dict get $mb xr] + 0.3}] $b2
    act::v2bar $mb s $b1 $b2
    act::L NX metal3 [expr {[dict get $ma xr] + 0.3}] $b1 [expr {[dict get $ma xr] + 0.9}] $a2
    # hold switches: sources (top half) to VH, drains down to the tank pads
    foreach n {XHP XHN} net {OUTP OUTN} xp {-30.0 30.0} {
        set mm [dict get $m $n]
        lappend upx [act::gexit $mm [dict get $tr EN]]
        lappend upx [act::vexit $mm top [dict get $tr VH]]
        set xd [act::vexit $mm bot 1.0]
        act::R metal3 [expr {min($xd, $xp) - 0.5}] 0.4 [expr {max($xd, $xp) + 0.5}] 1.6
        act::R metal3 [expr {$xp - 3.0}] 0.0 [expr {$xp + 3.0}] 2.0
        act::R via3 [expr {$xp - 2.8}] 0.2 [expr {$xp + 2.8}] 1.8
        act::R metal4 [expr {$xp - 3.0}] 0.0 [expr {$xp + 3.0}] 2.0
    }
    # XHN's n-well: its ring to the VDD track
    set mm [dict get $m XHN]
    set xt [expr {[dict get $mm x] - [dict get $mm rx] + 0.45}]
    act::ringvia $mm $xt
    act::R metal2 [expr {$xt - 0.2}] [expr {$yVDD - 0.3}] [expr {$xt + 0.2}] [expr {[dict get $mm y] - [dict get $mm ry] + 0.15}]
    act::R via2 [expr {$xt - 0.14}] [expr {$yVDD - 0.14}] [expr {$xt + 0.14}] [expr {$yVDD + 0.14}]
    # RREP: snake of res_high_po between XHP and XHN
    set lr [act::par $d XRREP l]
    set nx [expr {int(ceil($lr / 10.0))}]
    set ls [expr {$lr / $nx}]
    box values 0 0 0 0
    magic::gencell sky130::[dict get $d XRREP model] XRREP l $ls nx $nx snake 1 guard 0
    select cell XRREP
    lassign [box values] x1 y1 x2 y2
    set wr [expr {($x2 - $x1) / 200.0}]; set hr [expr {($y2 - $y1) / 200.0}]
    move to [expr {-($x2 - $x1) / 2}] [act::i [expr {$yB - $hr / 2.0}]]
    select clear
    # ends: first segment at the bottom left, last at the right (top if odd)
    set xa [expr {-$wr / 2.0 + 0.175}]; set ya [expr {$yB - $hr / 2.0 + 1.08}]
    set xb [expr {$wr / 2.0 - 0.175}]
    set yb [expr {$nx % 2 ? $yB + $hr / 2.0 - 1.08 : $ya}]
    foreach xe [list $xa $xb] ye [list $ya $yb] net {VH RX} {
        act::R mcon [expr {$xe - 0.095}] [expr {$ye - 0.8}] [expr {$xe + 0.095}] [expr {$ye + 0.8}]
        act::R metal1 [expr {$xe - 0.15}] [expr {$ye - 0.9}] [expr {$xe + 0.15}] [expr {$ye + 0.9}]
        act::R via1 [expr {$xe - 0.13}] [expr {$ye - 0.4}] [expr {$xe + 0.13}] [expr {$ye + 0.4}]
        set yt [dict get $tr $net]
        lappend upx $xe
        act::R metal2 [expr {$xe - 0.2}] [expr {$ye - 0.45}] [expr {$xe + 0.2}] [expr {$yt + 0.3}]
        act::R via2 [expr {$xe - 0.14}] [expr {$yt - 0.14}] [expr {$xe + 0.14}] [expr {$yt + 0.14}]
    }
    # signal tracks (met3) and supply tracks
    set xt1 -66.5; set xt2 66.5
    dict for {net yt} $tr {
        act::R metal3 $xt1 [expr {$yt - 0.3}] $xt2 [expr {$yt + 0.3}]
    }
    act::R metal3 $xt1 [expr {$yVSS - 0.3}] $xt2 [expr {$yVSS + 0.3}]
    act::R metal3 $xt1 [expr {$yVDD - 0.3}] $xt2 [expr {$yVDD + 0.3}]
    # header: drains (low half) on VP, sources (high half) on VDD
    set nfh [act::par $d XMH nf]
    set wh [expr {[act::par $d XMH w] / double($nfh)}]
    set yA [expr {[dict get $tr RX] + 0.8 + 0.51 + 0.32 + $wh / 2.0 + 0.3}]
    set yA [expr {round($yA * 20) / 20.0}]
    set mH [act::mos $d XMH 0.0 $yA bot]
    lassign [dict get $mH dr] h1 h2
    lassign [dict get $mH sr] s1 s2
    set h2 [expr {$h2 - 0.1}]; set s1 [expr {$s1 + 0.1}]
    set xh [expr {[dict get $mH rx] + 0.35}]
    set ryh [dict get $mH ry]
    set ytop [expr {$yA + $ryh + 0.5}]
    act::R metal3 -72.0 $h1 72.0 $h2
    act::v2bar $mH d $h1 $h2
    act::R metal3 -98.0 $s1 98.0 $ytop
    act::v2bar $mH s $s1 $s2
    # header ring: met2 rail on its top side, via1 and via2 side by side
    set yr [expr {$yA + $ryh}]
    act::R metal1 [expr {-$xh + 0.65}] [expr {$yr - 0.15}] [expr {$xh - 0.65}] [expr {$yr + 0.15}]
    act::R metal2 [expr {-$xh + 0.65}] [expr {$yr - 0.15}] [expr {$xh - 0.65}] [expr {$yr + 0.15}]
    for {set xx [expr {-$xh + 1.0}]} {$xx < $xh - 5.0} {set xx [expr {$xx + 8.0}]} {
        act::R via1 $xx [expr {$yr - 0.13}] [expr {$xx + 3.0}] [expr {$yr + 0.13}]
        act::R via2 [expr {$xx + 4.0}] [expr {$yr - 0.14}] [expr {$xx + 6.0}] [expr {$yr + 0.14}]
    }
    # header gate: bottom bar down to ENB, every 24 fingers
    set xs [dict get $mH xs]
    # (each stub 1 um clear of the logic row's exits)
    for {set j 12} {$j < $nfh} {incr j 24} {
        foreach jj {0 -2 2 -4 4 -6 6 -8 8 -10 10 -12 12} {
            set xg [expr {[lindex $xs [expr {$j + $jj}]] + [dict get $mH dx] / 2.0}]
            set ok 1
            foreach t $upx { if {abs($t - $xg) < 1.0} { set ok 0 } }
            if {$ok} break
        }
        if {!$ok} { error "draw_enable: no room for a header gate stub near finger $j" }
        act::gatestub $mH bot $xg [dict get $tr ENB]
    }
    # VP down both sides to the bottom edge
    foreach s {-1 1} {
        act::R metal3 [expr {$s > 0 ? 69.0 : -72.0}] 0.0 [expr {$s > 0 ? 72.0 : -69.0}] $h2
    }
    # VDD track to the top rail on met1 at x = +-80; VSS track out to the
    # sides (met2 under VP)
    foreach s {-1 1} {
        set xa [expr {$s * 66.0}]; set xb [expr {$s * 80.0}]
        act::R via2 [expr {min($xa, $xa - $s * 1.0)}] [expr {$yVDD - 0.14}] [expr {max($xa, $xa - $s * 1.0)}] [expr {$yVDD + 0.14}]
        act::R metal2 [expr {min($xa - $s * 1.1, $xb + $s * 0.3)}] [expr {$yVDD - 0.3}] [expr {max($xa - $s * 1.1, $xb + $s * 0.3)}] [expr {$yVDD + 0.3}]
        act::V1 $xb $yVDD
        act::R metal1 [expr {$xb - 0.3}] [expr {$yVDD - 0.3}] [expr {$xb + 0.3}] [expr {$ytop - 1.3}]
        act::V1 $xb [expr {$ytop - 1.6}]
        act::R metal2 [expr {$xb - 0.3}] [expr {$ytop - 1.9}] [expr {$xb + 0.3}] [expr {$ytop - 0.3}]
        act::R via2 [expr {$xb - 0.14}] [expr {$ytop - 0.9}] [expr {$xb + 0.14}] [expr {$ytop - 0.5}]
        act::R via2 [expr {min($xa, $xa - $s * 1.0)}] [expr {$yVSS - 0.14}] [expr {max($xa, $xa - $s * 1.0)}] [expr {$yVSS + 0.14}]
        act::R metal2 [expr {min($xa - $s * 1.1, $s * 88.0)}] [expr {$yVSS - 0.3}] [expr {max($xa - $s * 1.1, $s * 88.0)}] [expr {$yVSS + 0.3}]
    }
    # EN in from the left, END out to the right (met2 under VP)
    set yt [dict get $tr EN]
    act::R via2 -66.0 [expr {$yt - 0.14}] -65.0 [expr {$yt + 0.14}]
    act::R metal2 -88.0 [expr {$yt - 0.3}] -64.9 [expr {$yt + 0.3}]
    set yt [dict get $tr END]
    act::R via2 65.0 [expr {$yt - 0.14}] 66.0 [expr {$yt + 0.14}]
    act::R metal2 64.9 [expr {$yt - 0.3}] 88.0 [expr {$yt + 0.3}]
    # labels: internal nets, then ports OUTP OUTN EN VP END VDD VSS
    foreach net {ENB ENBF VH RX} {
        set yt [dict get $tr $net]
        act::L $net metal3 -60.0 [expr {$yt - 0.3}] -50.0 [expr {$yt + 0.3}]
    }
    act::P OUTP 1 metal4 -33.0 0.0 -27.0 2.0
    act::P OUTN 2 metal4 27.0 0.0 33.0 2.0
    act::P EN   3 metal2 -88.0 [expr {[dict get $tr EN] - 0.3}] -84.0 [expr {[dict get $tr EN] + 0.3}]
    act::P VP   4 metal3 -72.0 0.0 -69.0 2.0
    act::P END  5 metal2 84.0 [expr {[dict get $tr END] - 0.3}] 88.0 [expr {[dict get $tr END] + 0.3}]
    act::P VDD  6 metal3 -98.0 [expr {$ytop - 1.0}] 98.0 $ytop
    act::P VSS  7 metal2 -88.0 [expr {$yVSS - 0.3}] -84.0 [expr {$yVSS + 0.3}]
    act::grid_out $su
}

# ======================================================================
# place_active: XEN over XGM over XTAIL, nets between them, pads
# ======================================================================
# Called with vco_core in edit and vco_gm, vco_tail, vco_enable drawn.
# Side lanes (x, both sides): VDD trunk +-104.5, VSS trunk +-109.5 (met3);
# IREF -114.5 and EN -124.5 (met3), END +114.5 (met3); crossings on met2.
proc act::inst {cell name x y} {
    set top [cellname list self]
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $top
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [expr {[act::i $x] + $bx1}] [expr {[act::i $y] + $by1}]
    select clear
}
proc act::pad4 {net x} {
    act::R metal4 [expr {$x - 3.0}] 0.0 [expr {$x + 3.0}] 6.0
    act::R via3 [expr {$x - 2.8}] 0.2 [expr {$x + 2.8}] 5.8
    act::L $net metal4 [expr {$x - 3.0}] 0.0 [expr {$x + 3.0}] 6.0
}
proc act::place_active {} {
    set su [act::grid_in]
    # block origins (each block's own coordinates, x = 0 on the tank axis)
    set yT 19.05
    set yG 48.55
    set yE 62.0
    act::inst vco_tail XTAIL 0.0 $yT
    act::inst vco_gm   XGM   0.0 $yG
    act::inst vco_enable XEN 0.0 $yE
    set ytop [expr {$yE + 33.18}]
    # tank straps on met4: pads at the bottom edge, XGM's straps, XEN's pads
    foreach net {OUTP OUTN} x {-30.0 30.0} {
        act::R metal4 [expr {$x - 3.0}] 0.0 [expr {$x + 3.0}] [expr {$yE + 2.0}]
        act::L $net metal4 [expr {$x - 3.0}] 0.0 [expr {$x + 3.0}] 6.0
    }
    # VSS pads on XTAIL's VSS bus; VDD pads on the trunks
    foreach s {-1 1} {
        set xv [expr {$s * 60.0}]
        act::R metal3 [expr {$xv - 3.0}] 0.0 [expr {$xv + 3.0}] [expr {$yT - 11.0 + 0.3}]
        act::pad4 VSS $xv
        set xd [expr {$s * 90.0}]
        act::R metal3 [expr {min($xd - $s * 3.0, $s * 106.0)}] 0.0 [expr {max($xd - $s * 3.0, $s * 106.0)}] 6.0
        act::pad4 VDD $xd
        # VDD trunk: pad to XEN's top rail; XGM's VDD rail onto it
        set x1 [expr {$s * 103.0}]; set x2 [expr {$s * 106.0}]
        act::R metal3 [expr {min($x1, $x2)}] 0.0 [expr {max($x1, $x2)}] $ytop
        act::R metal3 [expr {min($x1, $s * 97.0)}] [expr {$ytop - 1.0}] [expr {max($x1, $s * 97.0)}] $ytop
        set yv [expr {$yG + 12.145}]
        act::R metal2 [expr {min($s * 80.0, $s * 105.0)}] [expr {$yv - 0.15}] [expr {max($s * 80.0, $s * 105.0)}] [expr {$yv + 0.15}]
        act::R via2 [expr {$s * 104.5 - 0.4}] [expr {$yv - 0.14}] [expr {$s * 104.5 + 0.4}] [expr {$yv + 0.14}]
        # VSS trunk: XEN's VSS port, XGM's VSS rail, XTAIL's VSS rail
        set x1 [expr {$s * 108.0}]; set x2 [expr {$s * 111.0}]
        set yt [expr {$yT - 10.785}]
        act::R metal3 [expr {min($x1, $x2)}] [expr {$yt - 0.4}] [expr {max($x1, $x2)}] [expr {$yE + 3.3 + 0.4}]
        foreach yy [list $yt [expr {$yG - 3.285}] [expr {$yE + 3.3}]] \
                xa [list [expr {$s * 94.0}] [expr {$s * 41.0}] [expr {$s * 87.0}]] {
            set w [expr {$yy == $yt ? 0.15 : ($yy == $yE + 3.3 ? 0.3 : 0.15)}]
            act::R metal2 [expr {min($xa, $s * 110.0)}] [expr {$yy - $w}] [expr {max($xa, $s * 110.0)}] [expr {$yy + $w}]
            act::R via2 [expr {$s * 109.5 - 0.4}] [expr {$yy - 0.14}] [expr {$s * 109.5 + 0.4}] [expr {$yy + 0.14}]
        }
        # VP: XEN's side columns down onto XGM's VP bus
        act::R metal3 [expr {$s > 0 ? 69.0 : -72.0}] [expr {$yG + 9.0}] [expr {$s > 0 ? 72.0 : -69.0}] [expr {$yE + 0.5}]
    }
    act::L VP metal3 -72.0 [expr {$yG + 12.5}] -69.0 [expr {$yE}]
    # XTAIL's VDD (XIP's ring): met3 from the left trunk, via2 onto its stub
    set yv [expr {$yT + 12.77}]
    act::R metal3 -104.0 [expr {$yv - 0.4}] -36.0 [expr {$yv + 0.4}]
    act::R via2 -39.0 [expr {$yv - 0.14}] -37.0 [expr {$yv + 0.14}]
    # TAIL: XTAIL's TAIL column up onto XGM's TAIL bus
    act::R metal3 12.5 [expr {$yT + 23.0}] 15.5 [expr {$yG - 1.0}]
    act::L TAIL metal3 12.5 [expr {$yT + 24.0}] 15.5 [expr {$yG - 2.0}]
    # END: XEN's END port, right lane, XTAIL's EN line
    set ye [expr {$yE + 19.9}]
    set yn [expr {$yT + 20.6}]
    act::R metal2 87.0 [expr {$ye - 0.3}] 116.0 [expr {$ye + 0.3}]
    act::R via2 114.2 [expr {$ye - 0.14}] 114.8 [expr {$ye + 0.14}]
    act::R metal3 113.0 [expr {$yn - 0.5}] 116.0 [expr {$ye + 0.5}]
    act::R metal2 39.0 [expr {$yn - 0.25}] 116.0 [expr {$yn + 0.25}]
    act::R via2 114.2 [expr {$yn - 0.14}] 114.8 [expr {$yn + 0.14}]
    act::L END metal3 113.0 [expr {$yn}] 116.0 [expr {$ye}]
    # IREF: pad on the top edge, left lane, into XTAIL's IREF column
    set yi [expr {$yT - 7.0}]
    act::R metal4 -117.5 [expr {$ytop + 1.0}] -111.5 [expr {$ytop + 7.0}]
    act::R via3 -117.3 [expr {$ytop + 1.2}] -111.7 [expr {$ytop + 6.8}]
    act::R metal3 -117.5 [expr {$yi - 0.5}] -111.5 [expr {$ytop + 7.0}]
    act::R metal2 -116.0 [expr {$yi - 0.3}] -99.85 [expr {$yi + 0.3}]
    act::R via2 -114.8 [expr {$yi - 0.14}] -114.2 [expr {$yi + 0.14}]
    act::L IREF metal4 -117.5 [expr {$ytop + 1.0}] -111.5 [expr {$ytop + 7.0}]
    # EN: pad on the top edge, outer left lane, into XEN's EN port
    set yn [expr {$yE + 16.9}]
    act::R metal4 -127.5 [expr {$ytop + 1.0}] -121.5 [expr {$ytop + 7.0}]
    act::R via3 -127.3 [expr {$ytop + 1.2}] -121.7 [expr {$ytop + 6.8}]
    act::R metal3 -127.5 [expr {$yn - 0.5}] -121.5 [expr {$ytop + 7.0}]
    act::R metal2 -126.0 [expr {$yn - 0.3}] -87.0 [expr {$yn + 0.3}]
    act::R via2 -124.8 [expr {$yn - 0.14}] -124.2 [expr {$yn + 0.14}]
    act::L EN metal4 -127.5 [expr {$ytop + 1.0}] -121.5 [expr {$ytop + 7.0}]
    act::grid_out $su
}
