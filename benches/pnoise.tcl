# ----------------------------------------------------------------------
# benches/pnoise.tcl: KVCO shares and the phase-noise estimate
# ----------------------------------------------------------------------
#   tclsh benches/pnoise.tcl shares CORNER CVDIR INC
#   tclsh benches/pnoise.tcl report CORNER LOG NETLIST...
# shares: unit i's share of KVCO at VCTRL 0.9 V by the sizer's law,
#   S_i = (W_i/W_u) S_u(tap_i, VCTRL) (sizer/cost.tcl, varcost::unit_series):
#   sh_i = (dS_i/dtap) / sum_j (dS_j/dVCTRL), both derivatives taken from
#   the law (centred, 10 mV), so that K_i = sh_i KVCO is the frequency's
#   sensitivity to gate pair i's common mode. Writes INC (.param sh0-5).
# report: from benches/pnoise.sp's log, in dBc/Hz at df = 1 MHz:
#   Leeson  L_tank = 10 log(2 F k T / P_s (1 + (f0 / (2 Q df))^2))
#           P_s = A^2 / (2 R_p), A half the differential peak-to-peak
#           (mean of readings 0-1); R_p = 4 k T |Z|^2 / S_v,loss with
#           |Z|^2 = S_v / S_i across the tank (the loss sources: inductor,
#           varactor array, band bank); Q = R_p / (2 pi f0 L);
#           F = 1 + (S_v,active / S_v,loss) G_p / G_m: the active devices'
#           noise at the balanced point, scaled by G_p / G_m (G_m = G_p -
#           Re(1/Z)): in steady state the pair's average negative
#           conductance equals the tank's loss; R_p, F, G_m linear in f
#           between 2.05 and 2.45 GHz (0.1 GHz apart), taken at f0
#   FM      L_fm = S_f / (2 df^2); each source's S_f =
#           KVCO^2 A + K_I^2 B + KVCO K_I (C - A - B), A, B, C its shares
#           of fma, fmb, fmc (correlations kept); KVCO from readings 0-1,
#           K_I (mirror gate) from readings 1-2 and their ops
#   total   the two added; every figure an estimate
# NETLIST: pnoise.sp and sources.inc, whose includes name the devices, for
# the groups (R_b of each unit, ladder, VREF, tail, control, other).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizer cost.tcl]

proc die {msg} { puts stderr "pnoise.tcl: $msg"; exit 1 }

proc shares {corner cvdir inc} {
    foreach well [varcost::wells] {
        varcost::load_csv $corner [file join $cvdir [settings::cv_name $corner $well].csv] $well
    }
    if {[catch {varcost::drawn_units} units]} { die $units }
    lassign $units taps widths
    set vc 0.9; set h 0.01
    set dt {}; set dv {}; set sum 0.0
    for {set i 0} {$i < $settings::N} {incr i} {
        set t [lindex $taps $i]; set w [expr {[lindex $widths $i] / $settings::wu}]
        set well [settings::well $i]
        set s [lmap x [list [expr {$t + $h}] [expr {$t - $h}]] {
            lindex [varcost::unit_series $corner $x $vc $well] 1 }]
        lappend dt [expr {$w * ([lindex $s 0] - [lindex $s 1]) / (2 * $h)}]
        set s [lmap x [list [expr {$vc + $h}] [expr {$vc - $h}]] {
            lindex [varcost::unit_series $corner $t $x $well] 1 }]
        lappend dv [expr {$w * ([lindex $s 0] - [lindex $s 1]) / (2 * $h)}]
        set sum [expr {$sum + [lindex $dv end]}]
    }
    if {!($sum > 0)} { die "the law gives no KVCO at $vc V (sum dS/dVCTRL $sum)" }
    set fh [open $inc w]
    puts $fh "* units' shares of KVCO at VCTRL $vc V, $corner: benches/pnoise.tcl shares"
    set line ".param"; set tot 0.0
    for {set i 0} {$i < $settings::N} {incr i} {
        set sh [expr {[lindex $dt $i] / $sum}]
        append line [format " sh%d = %.6f" $i $sh]
        set tot [expr {$tot + $sh}]
        puts [format "unit %d tap %.3f well %s dS/dtap %.4e dS/dVCTRL %.4e share %.4f" $i \
            [lindex $taps $i] [settings::well $i] [lindex $dt $i] [lindex $dv $i] $sh]
    }
    puts $fh $line
    close $fh
    puts [format "sum_shares %.4f" $tot]
}

# ---- the netlist: subs(SUBCKT), a dict instance -> {nets model}
proc read_netlist {files} {
    global subs
    set subs(top) {}
    set cur top
    set seen {}
    while {[llength $files]} {
        set files [lassign $files f]
        if {$f in $seen} continue
        lappend seen $f
        if {[catch {open $f r} fh]} { die "can't read netlist $f" }
        set text [read $fh]; close $fh
        # join continuation lines
        regsub -all {\n\+} $text { } text
        foreach line [split $text \n] {
            set w [regexp -all -inline {\S+} [string tolower $line]]
            if {![llength $w]} continue
            set a [lindex $w 0]
            # the netlists only (not the models, .inc files or this log)
            if {$a eq ".include"} {
                set g [string trim [lindex $w 1] "\"'"]
                if {[file extension $g] eq ".spice" && [file tail $g] ne "header.spice"} { lappend files $g }
                continue
            }
            if {$a eq ".subckt"} { set cur [lindex $w 1]; set subs($cur) {}; continue }
            if {$a eq ".ends"} { set cur top; continue }
            if {[string index $a 0] in {* .}} continue
            # nets: up to the first key=value; the model is the last plain word
            set plain {}
            foreach x [lrange $w 1 end] { if {[string first = $x] >= 0} break; lappend plain $x }
            if {[string index $a 0] eq "x"} {
                dict set subs($cur) $a [list [lrange $plain 0 end-1] [lindex $plain end]]
            } else {
                dict set subs($cur) $a [list [lrange $plain 0 1] ""]
            }
        }
    }
}

# the device a noise vector names: {path blocks nets model} (blocks: the
# project's subckts it sits in; nets: its own, inside the last of them)
proc device {name} {
    global subs
    # "TYPE.PATH" inside subckts, the bare name at the top
    set path [split $name .]
    if {[llength $path] > 1} { set path [lrange $path 1 end] }
    set cur top; set blocks {}; set nets {}; set model ""
    foreach p $path {
        if {![info exists subs($cur)]} break
        if {![dict exists $subs($cur) $p]} break
        lassign [dict get $subs($cur) $p] nets model
        if {[info exists subs($model)]} { lappend blocks $model; set cur $model } else { set cur "" }
        lappend blocks $p
    }
    list $path $blocks $nets $model
}

# group of a source for the FM terms
proc fm_group {name} {
    lassign [device $name] path blocks nets model
    set top [lindex $path 0]
    if {$top eq "rrefs"} { return vref }
    if {$top eq "rct"} { return control }
    if {[string match *res_high_po_1p41* $model]} { return ladder }
    if {[string match *res_high_po* $model]} {
        foreach n $nets {
            if {[regexp {^(?:xvar_)?g[pn](\d)$} $n -> i]} { return rb$i }
        }
    }
    if {[lsearch -glob $blocks *tail*] >= 0 || [lsearch -regexp $nets {xtail_|dref}] >= 0} { return tail }
    return other
}

# loss (tank) or active, for F
proc tank_group {name} {
    lassign [device $name] path blocks nets model
    foreach b $blocks {
        if {[regexp {^(vco_inductor|vco_varactor_array|vco_band_bank|xl|xvar|xbank)$} $b]} { return loss }
        if {[regexp {^x(xvar|xbank)_} $b]} { return loss }
    }
    if {[lsearch -regexp $nets {^(xvar|xbank)_}] >= 0} { return loss }
    return active
}

# a log section's "name = value" lines: dict name -> value
proc section {text tag} {
    set a [string first "begin $tag\n" $text]
    set b [string first "\nend $tag" $text]
    if {$a < 0 || $b < $a} { die "no $tag in the log" }
    set d {}
    foreach line [split [string range $text $a $b] \n] {
        if {[regexp {^(\S+)\s*=\s*(\S+)$} $line -> n v]} { dict set d $n $v }
    }
    return $d
}

# device totals (V/rtHz) of a noise section: a vector with parts is a
# device ("onoise_NAME" with NAME_thermal ..., or "onoise.NAME" with
# NAME.id, NAME.1overf ...); its parts are left out
proc totals {d} {
    set out {}
    dict for {n v} $d {
        if {![regexp {^onoise[._](.+)$} $n -> base] || $n eq "onoise_spectrum"} continue
        foreach p {_thermal _1overf .id .1overf .rd .rs} {
            if {[dict exists $d $n$p]} { dict set out $base $v; break }
        }
    }
    return $out
}

proc db {x} { expr {$x > 0 ? 10 * log10($x) : -999.0} }

# tank at one frequency (a noise_tankJ section and its z_tank line):
# {f R_p F_dc F G_m/G_p}
proc tank_at {text j T} {
    set kb 1.380649e-23
    set tk [section $text noise_tank$j]
    if {![regexp "\nz_tank $j (\\S+) (\\S+) (\\S+)" $text -> ft zr zi]} { die "no z_tank $j in the log" }
    set z2 [expr {[dict get $tk onoise_spectrum] ** 2 / [dict get $tk inoise_spectrum] ** 2}]
    set loss 0.0; set act 0.0
    dict for {n v} [totals $tk] {
        if {[tank_group $n] eq "loss"} { set loss [expr {$loss + $v * $v}] } else { set act [expr {$act + $v * $v}] }
    }
    if {!($loss > 0)} { die "no loss sources in the tank's noise at $ft Hz" }
    set rp [expr {4 * $kb * $T * $z2 / $loss}]
    set gp [expr {1.0 / $rp}]
    set gm [expr {$gp - $zr / ($zr * $zr + $zi * $zi)}]
    set fdc [expr {1 + $act / $loss}]
    set F [expr {$gm > $gp ? 1 + ($act / $loss) * $gp / $gm : $fdc}]
    list $ft $rp $fdc $F [expr {$gm / $gp}]
}

proc report {corner log files} {
    set fh [open $log r]; set text [read $fh]; close $fh
    read_netlist $files
    set kb 1.380649e-23
    if {![regexp {TEMP = ([-0-9.eE+]+)} $text -> tc]} { die "no temperature in the log" }
    set T [expr {$tc + 273.15}]
    # ---- readings: KVCO and the mirror gate's coefficient (Hz/V)
    set f {}; set a {}
    foreach k {0 1 2} {
        if {![regexp "\njob $k (\\S+) (\\S+) (\\S+) (\\S+)" $text -> v fr app res]} { die "no job $k" }
        lappend f [expr {$fr * 1e9}]; lappend a $app
        puts [format "reading %d: code 3, VCTRL %.2f V%s: f %.6f GHz, swing %.4f V pp, residual %.2f mV" \
            $k $v [expr {$k == 2 ? ", IREF 110 uA" : ""}] $fr $app $res]
    }
    foreach key {iref_hi iref_lo} {
        if {![regexp "\n$key (\\S+)" $text -> val]} { die "no $key in the log" }
        set $key $val
    }
    lassign $f f1 f2 f3
    set settled [expr {$f1 > 0 && $f2 > 0 && $f3 > 0 && $iref_hi > $iref_lo}]
    set kv 0.0; set ki 0.0; set f0 2.25e9
    if {$settled} {
        set kv [expr {($f2 - $f1) / 0.1}]
        set ki [expr {($f3 - $f2) / ($iref_hi - $iref_lo)}]
        set f0 [expr {($f1 + $f2) / 2}]
    }
    puts [format "mirror gate at VCTRL 0.95 V: %.5f V (100 uA), %.5f V (110 uA)" $iref_lo $iref_hi]
    # ---- operating point
    regexp {\nop_tank (\S+) (\S+)} $text -> vp vn
    regexp {\nop_vctrl (\S+)} $text -> vc
    regexp {\nop_iref (\S+)} $text -> vir
    if {![info exists vp] || abs($vp - $vn) > 1e-3} { die "the .noise operating point is not the balanced one" }
    set err [file rootname $log].err
    set etext ""
    if {[file readable $err]} { set fh [open $err r]; set etext [read $fh]; close $fh }
    if {[string first "Transient op started" $text$etext] >= 0} {
        puts "note: an op fell back to a transient op (ngspice's gmin and source stepping failed)"
    }
    puts [format "operating point of .noise: balanced DC point, enabled, code 3, VCTRL %.4f V, IREF 100 uA, OUTP %.4f V, OUTN %.4f V, mirror gate %.4f V" $vc $vp $vn $vir]
    foreach {- i g1 g2} [regexp -all -inline {\nop_gate (\d) (\S+) (\S+)} $text] {
        puts [format "  gate pair %d: %.4f / %.4f V" $i $g1 $g2]
    }
    # ---- FM terms: each source's S_f from fma, fmb, fmc = fma + fmb,
    # S_f = kv^2 A + ki^2 B + kv ki (C - A - B) (Hz^2/Hz)
    set da [totals [section $text noise_fma]]
    set dbb [totals [section $text noise_fmb]]
    set dc [totals [section $text noise_fmc]]
    set df 1e6
    set groups {}; set tops {}; set sf 0.0
    dict for {n va} $da {
        if {![dict exists $dbb $n] || ![dict exists $dc $n]} { die "source $n missing from a noise run" }
        set A [expr {$va * $va}]; set B [expr {[dict get $dbb $n] ** 2}]; set C [expr {[dict get $dc $n] ** 2}]
        set s [expr {max(0.0, $kv * $kv * $A + $ki * $ki * $B + $kv * $ki * ($C - $A - $B))}]
        set g [fm_group $n]
        set old [expr {[dict exists $groups $g] ? [dict get $groups $g] : 0.0}]
        dict set groups $g [expr {$old + $s}]
        lappend tops [list $n $s $g]
        set sf [expr {$sf + $s}]
    }
    set tops [lsort -real -decreasing -index 1 $tops]
    set rb0 [expr {[dict exists $groups rb0] ? [dict get $groups rb0] : 0}]
    set lad [expr {[dict exists $groups ladder] ? [dict get $groups ladder] : 0}]
    puts [format "poly resistors in .noise: R_b of unit 0 %.4e Hz^2/Hz, ladder %.4e Hz^2/Hz (res_high_po noise present: %s)" \
        $rb0 $lad [expr {$rb0 > 0 && $lad > 0 ? "yes" : "NO"}]]
    puts "largest sources of S_f at 1 MHz (Hz^2/Hz, share):"
    foreach t [lrange $tops 0 7] {
        lassign $t n v g
        puts [format "  %-60s %.4e  %5.1f%%  (%s)" $n $v [expr {$sf > 0 ? 100 * $v / $sf : 0}] $g]
    }
    set lfm [expr {$sf / (2 * $df * $df)}]
    # ---- tank term: R_p, F and G_m/G_p at f0, linear between the five
    set tks [lmap j {0 1 2 3 4} { tank_at $text $j $T }]
    set j 0
    while {$j < 3 && $f0 > [lindex $tks [expr {$j + 1}] 0]} { incr j }
    set x [expr {($f0 - [lindex $tks $j 0]) / ([lindex $tks [expr {$j + 1}] 0] - [lindex $tks $j 0])}]
    if {$x < -0.5 || $x > 1.5} { die "f0 [expr {$f0 / 1e9}] GHz outside the tank's noise runs" }
    foreach p {1 2 3 4} name {rp fdc F lg} {
        set $name [expr {(1 - $x) * [lindex $tks $j $p] + $x * [lindex $tks [expr {$j + 1}] $p]}]
    }
    foreach t $tks {
        puts [format "  tank at %.2f GHz: R_p %.2f Ohm, F at balance %.3f, F %.3f, G_m/G_p %.3f" \
            [expr {[lindex $t 0] / 1e9}] {*}[lrange $t 1 end]]
    }
    set L $settings::L_tank
    set q [expr {$rp / (2 * acos(-1) * $f0 * $L)}]
    set amp [expr {([lindex $a 0] + [lindex $a 1]) / 4.0}]
    set ps [expr {$amp * $amp / (2 * $rp)}]
    set ltank [expr {2 * $F * $kb * $T / $ps * (1 + ($f0 / (2 * $q * $df)) ** 2)}]
    set ltot [expr {$ltank + $lfm}]
    # ---- the figures (each an estimate)
    puts "phase-noise ESTIMATE at 1 MHz offset (.noise about the DC point plus Leeson; not a periodic noise analysis)"
    puts [format "f0_ghz = %.6f" [expr {$f0 / 1e9}]]
    puts [format "kvco_mhz_per_v = %.3f" [expr {abs($kv) / 1e6}]]
    puts [format "kiref_mhz_per_v = %.3f" [expr {$ki / 1e6}]]
    puts [format "swing_diff_v = %.4f" $amp]
    puts [format "rp_ohm = %.2f" $rp]
    puts [format "q_tank = %.3f" $q]
    puts [format "f_noise_dc = %.3f" $fdc]
    puts [format "f_noise = %.3f" $F]
    puts [format "gm_over_gp = %.3f" $lg]
    puts [format "ps_dbm = %.2f" [expr {[db $ps] + 30}]]
    puts [format "l_tank_dbc_estimate = %.2f" [db $ltank]]
    puts [format "l_fm_dbc_estimate = %.2f" [db $lfm]]
    foreach g {rb0 rb1 rb2 rb3 rb4 rb5 ladder vref tail control other} {
        set v [expr {[dict exists $groups $g] ? [dict get $groups $g] : 0.0}]
        puts [format "l_fm_%s_dbc_estimate = %.2f" $g [db [expr {$v / (2 * $df * $df)}]]]
    }
    # the reference of the design notes' budget: 6.9 nV/rtHz in place of
    # the bench's 100 Ohm
    set vr [expr {[dict exists $groups vref] ? [dict get $groups vref] : 0.0}]
    set vb [expr {$vr * (6.9e-9) ** 2 / (4 * $kb * $T * 100.0)}]
    puts [format "l_fm_vref_6n9_dbc_estimate = %.2f" [db [expr {$vb / (2 * $df * $df)}]]]
    if {!$settled || !($kv < 0) || !($rp > 0) || !($lfm > 0)} {
        puts stderr "pnoise.tcl: a reading did not settle or a term is empty: the estimate fails"
        puts "l_1mhz_dbc = 0 (estimate failed)"
        return
    }
    puts [format "l_1mhz_dbc = %.2f (estimate)" [db $ltot]]
}

set cmd [lindex $argv 0]
switch -- $cmd {
    shares {
        lassign [lrange $argv 1 end] corner cvdir inc
        if {$inc eq ""} { die "usage: tclsh benches/pnoise.tcl shares CORNER CVDIR INC" }
        shares $corner $cvdir $inc
    }
    report {
        lassign [lrange $argv 1 end] corner log
        set files [lrange $argv 3 end]
        if {![llength $files]} { die "usage: tclsh benches/pnoise.tcl report CORNER LOG NETLIST..." }
        report $corner $log $files
    }
    default { die "usage: tclsh benches/pnoise.tcl shares|report ..." }
}
