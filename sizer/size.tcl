# ----------------------------------------------------------------------
# sizer/size.tcl: make size: EB-PSO sizing of the array
# ----------------------------------------------------------------------
#   tclsh sizer/size.tcl ?-wellvc K? ?-hvt K? ?-range R? CORNER ?NETLIST?
#   (make size CORNER=...)
# EB-PSO sizing of vco_varactor_array at CORNER (settings::corners, or all:
# the worst). Prints the cost, each corner's predicted ratio and range, the
# wells, the accumulation and oxide checks, Cc over Cmax; writes NETLIST's
# sized section (default spice/vco_varactor_array.spice). Trials on a copy
# (the array follows sizer/settings.tcl): -wellvc K lowest K wells on
# VCTRL, -hvt K top K units pfet_01v8, -range R ranges >= R band steps.
# Exit 2: unknown corner or K; exit 1: a failed sweep, search or check.
# C-V tables are kept under build/size/.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here settings.tcl]

set usage "usage: tclsh sizer/size.tcl ?-wellvc K? ?-hvt K? ?-range R? CORNER ?NETLIST?  (CORNER: [join $settings::corners {, }] or all; K: 0..$settings::N; R: band steps, above 0)"
while {[lindex $argv 0] in {-wellvc -hvt -range}} {
    set opt [lindex $argv 0]
    set k [lindex $argv 1]
    if {$opt eq "-range"} {
        if {![string is double -strict $k] || !($k > 0 && $k < 10)} {
            puts stderr "size.tcl: -range takes band steps from 0 to 10, not '$k'"
            exit 2
        }
        set range_opt $k
        set argv [lrange $argv 2 end]
        continue
    }
    if {![string is integer -strict $k] || $k < 0 || $k > $settings::N} {
        puts stderr "size.tcl: $opt takes 0..$settings::N units, not '$k'"
        exit 2
    }
    set [string range $opt 1 end]_opt $k
    set argv [lrange $argv 2 end]
}
if {[info exists wellvc_opt] && [info exists hvt_opt] && $wellvc_opt + $hvt_opt > $settings::N} {
    puts stderr "size.tcl: -wellvc $wellvc_opt and -hvt $hvt_opt overlap in $settings::N units"
    exit 2
}
if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr $usage; exit 2 }
set corner [lindex $argv 0]
if {$corner ni [concat $settings::corners all]} {
    puts stderr "size.tcl: unknown corner '$corner'; known: [join $settings::corners {, }] and all"
    exit 2
}
set netlist [expr {[llength $argv] == 2 ? [lindex $argv 1]
                   : [file join $root spice vco_varactor_array.spice]}]
if {![file writable $netlist]} { puts stderr "size.tcl: can't write $netlist"; exit 2 }

source [file join $here ebpso.tcl]
source [file join $here cost.tcl]
source [file join $here array_netlist.tcl]
# override after the sources (each reloads settings.tcl)
if {[info exists wellvc_opt]} { set settings::well_vctrl $wellvc_opt }
if {[info exists hvt_opt]} { set settings::hvt_top $hvt_opt }
if {[info exists range_opt]} { set settings::range_min [expr {$range_opt * $settings::step_hz}] }

if {[catch {arraynet::markers $netlist} msg]} { puts stderr "size.tcl: $msg"; exit 2 }

if {[catch {
    # every corner's table: the search uses CORNER's, the report all four
    varcost::prepare all [file join $root build size]
    set r [ebpso::minimize [list varcost::cost $corner] [varcost::bounds] $settings::pso_options]
} msg]} {
    puts stderr "size.tcl: $msg"
    exit 1
}

set N $settings::N
set best [dict get $r best]
set ng [varcost::ngaps]
set taps [varcost::taps [lrange $best 0 [expr {$ng - 1}]]]
set widths [lrange $best $ng end]
# predict from the drawn (gridded) sizes, as written
set drawn [arraynet::sizes $taps $widths]
set dtaps [dict get $drawn taps]
set dwidths [lmap u [dict get $drawn units] {dict get $u w}]

set nv $settings::well_vctrl
puts [format "size.tcl: CORNER=%s, EB-PSO %d x %d (seed %s), %d cost calls" $corner \
    [dict get $settings::pso_options -population] [dict get $r iterations] \
    [dict get $settings::pso_options -seed] [dict get $r evaluations]]
puts [format "best cost %.4f (converged at iteration %d)" [dict get $r cost] [dict get $r converged]]
puts "taps (V):    [lmap t $dtaps {format %.3f $t}]"
puts "widths (um): [lmap w $dwidths {format %.3f $w}]"
puts "kind:        [lmap i [lsearch -all [lrepeat $N x] x] {string toupper [settings::well $i]}]  (well_vctrl = $nv, hvt_top = $settings::hvt_top; HVT: pfet_01v8, n-well on VDD)"
puts [format "%-12s %8s %10s %10s %10s %s" corner ratio range/MHz f0.3/GHz f1.5/GHz "KVCO (MHz/V) of the 12 steps"]
puts [format "(range_min %.2f MHz; KVCO < 0 throughout, or the ratio reads 99)" [expr {$settings::range_min / 1e6}]]
foreach c $settings::corners {
    set t [varcost::evaluate $c $dtaps $dwidths]
    set fs [dict get $t freqs]
    set ks [lmap k [varcost::kvco $fs] {format %.0f [expr {$k / 1e6}]}]
    puts [format "%-12s %8.3f %10.1f %10.4f %10.4f %s" $c [dict get $t ratio] \
        [expr {[dict get $t range] / 1e6}] [expr {[lindex $fs 0] / 1e9}] [expr {[lindex $fs end] / 1e9}] $ks]
}

# accumulation check: well-on-VCTRL units, gate above VCTRL at 0.3 V
if {$nv > 0} {
    puts "accumulation check (a: the gate's swing; above: its peak over VCTRL; t_above: share of the"
    puts "  cycle above VCTRL; Cpk: C at that peak; acc: C_eff less C_eff with C above VCTRL held at"
    puts "  gate = VCTRL; steps_up: KVCO steps in which this unit's C falls as VCTRL rises)"
}
for {set i 0} {$i < $nv} {incr i} {
    set t [lindex $dtaps $i]; set w [lindex $dwidths $i]
    puts [format "unit %d (n-well on VCTRL, tap %.3f V): at VCTRL %.1f V" $i $t $settings::vctrl_lo]
    puts [format "  %-12s %6s %9s %7s %9s %9s %8s %s" corner a/V above/V t_above Cpk/fF Ceff/fF acc/fF steps_up]
    foreach c $settings::corners {
        set x [varcost::accumulation $c $t]
        set cs [varcost::unit_caps $c $t $w vctrl]
        set up 0
        foreach a [lrange $cs 0 end-1] b [lrange $cs 1 end] { if {$b < $a} { incr up } }
        set s [expr {1e15 * $w / $settings::wu}]
        puts [format "  %-12s %6.3f %9.3f %6.0f%% %9.2f %9.2f %8.3f %d" $c [dict get $x a] [dict get $x above] \
            [expr {100 * [dict get $x frac]}] [expr {[dict get $x c_peak] * $s}] [expr {[dict get $x ceff] * $s}] \
            [expr {([dict get $x ceff] - [dict get $x ceff_noacc]) * $s}] $up]
    }
}

# oxide window (finding T1), steady state (gate mean = tap):
#   vsg_max = VCTRL - tap + a at VCTRL 1.5 V; room = v_oxide - vsg_max,
#   left for the enable step; reach = peak V_SG at VCTRL 0.3 V
puts [format "oxide window (steady state; rule: V_GS, V_GD <= %.2f V): per unit, vsg_max / room at VCTRL %.1f V, reach at %.1f V" \
    $settings::v_oxide $settings::vctrl_hi $settings::vctrl_lo]
puts [format "  %-12s %s" corner [join [lmap i [lsearch -all [lrepeat $N x] x] {format "%-20s" "unit $i"}] ""]]
set worst_room Inf
foreach c $settings::corners {
    set row {}
    set i 0
    foreach t $dtaps {
        set well [settings::well $i]
        set ahi [lindex [varcost::unit_series $c $t $settings::vctrl_hi $well] 2]
        set alo [lindex [varcost::unit_series $c $t $settings::vctrl_lo $well] 2]
        set vmax [expr {$settings::vctrl_hi - $t + $ahi}]
        set room [expr {$settings::v_oxide - $vmax}]
        if {$room < $worst_room} { set worst_room $room; set worst_unit "unit $i at $c" }
        lappend row [format "%5.3f/%5.3f %5.3f  " $vmax $room [expr {$settings::vctrl_lo - $t + $alo}]]
        incr i
    }
    puts [format "  %-12s %s" $c [join $row ""]]
}
puts [format "oxide room: at least %.3f V (%s)" $worst_room $worst_unit]
if {$worst_room < 0} { puts stderr "size.tcl: a unit's gate-source voltage exceeds $settings::v_oxide V in steady state ($worst_unit)"; exit 1 }

# Cc over its unit's largest C (gate -0.45..1.65 V, VCTRL 0.3..1.5 V),
# every corner and well: at least 4
set worst_cc Inf
foreach c $settings::corners {
    foreach well [varcost::wells] {
        set k [varcost::key $c $well]
        set m 0.0
        for {set jc 12} {$jc <= 60} {incr jc} {
            for {set kg 0} {$kg <= 84} {incr kg} {
                set m [expr {max($m, [varcost::cv $k [expr {-0.45 + 0.025 * $kg}] [expr {0.025 * $jc}]])}]
            }
        }
        set cmax($k) [expr {$m / $settings::wu}]
    }
    set i 0
    foreach u [dict get $drawn units] {
        set k [varcost::key $c [dict get $u well]]
        set q [expr {[dict get $u cc] * [dict get $settings::mim_scale $c] / ($cmax($k) * [dict get $u w])}]
        if {$q < $worst_cc} { set worst_cc $q; set worst_at "unit $i at $c" }
        incr i
    }
}
puts [format "Cc / Cmax: at least %.2f (%s); the rule is >= 4" $worst_cc $worst_at]
if {$worst_cc < 4.0} { puts stderr "size.tcl: Cc is under 4 x Cmax ($worst_at)"; exit 1 }

set wnote [expr {$nv > 0 ? ", n-well on VCTRL: [expr {$nv == 1 ? {unit 0} : "units 0-[expr {$nv - 1}]"}]" : ""}]
set nh $settings::hvt_top
if {$nh > 0} { append wnote ", pfet_01v8: [expr {$nh == 1 ? "unit [expr {$N - 1}]" : "units [expr {$N - $nh}]-[expr {$N - 1}]"}]" }
if {[info exists range_opt]} { append wnote [format ", range >= %.2f band steps" $range_opt] }
set note [format "sizes by make size CORNER=%s (EB-PSO seed %s, cost %.4f%s)" $corner \
    [dict get $settings::pso_options -seed] [dict get $r cost] $wnote]
if {[catch {arraynet::replace $netlist [arraynet::lines $taps $widths $note]} msg]} {
    puts stderr "size.tcl: $msg"
    exit 1
}
puts "size.tcl: wrote the sized section of $netlist"
