# ----------------------------------------------------------------------
# sizer/turnon.tcl: where each varactor unit turns on
# ----------------------------------------------------------------------
#   tclsh sizer/turnon.tcl ?NETLIST? ?TABLEDIR?     (make turnon)
# For each corner of settings::corners and each unit of NETLIST's sized
# section (default the array's own file): its kind, tap, width, gate
# swing, and the controls at which its series C has made 10, 50 and 90%
# of its whole rise (depleted to inverted), by the sizer's law
# (varcost::unit_series with the corner's tank swing, settings::tank_A);
# then a pfet_01v8 unit at the top tap, for comparison. Tables from
# TABLEDIR (default build/cv, make cv), swept if missing.

set here [file dirname [file normalize [info script]]]
source [file join $here cost.tcl]

lassign $argv netlist dir
if {$dir eq ""} { set dir [file join $varcost::root build cv] }
if {[catch {varcost::drawn_units $netlist} units]} { puts stderr "turnon.tcl: $units"; exit 1 }
lassign $units taps widths
# the kinds this array uses, and pfet_01v8 for comparison
set kinds [lsort -unique [concat [varcost::wells] hvt]]

# unit's series C over 0 .. 1.6 V in 10 mV: controls at 10/50/90% of its
# whole rise, from the table's least C (depletion) to its inverted end
# (gate -0.45 V under VCTRL 1.6 V), Cc in series
proc crossings {corner tap well} {
    set k [varcost::key $corner $well]
    set cc [expr {$settings::cc_ratio * [settings::cmax_of $well] * $settings::wu
                  * [dict get $settings::mim_scale $corner]}]
    set c0 [tcl::mathfunc::min {*}[dict get $varcost::tab($k) c]]
    set c1 [varcost::cv $k -0.45 1.6]
    set lo [expr {$cc * $c0 / ($cc + $c0)}]; set hi [expr {$cc * $c1 / ($cc + $c1)}]
    set vs {}; set ss {}
    for {set j 0} {$j <= 160} {incr j} {
        set v [expr {0.01 * $j}]
        lappend vs $v
        lappend ss [lindex [varcost::unit_series $corner $tap $v $well] 1]
    }
    set out {}
    foreach q {0.1 0.5 0.9} {
        set lev [expr {$lo + $q * ($hi - $lo)}]
        set x "  -  "
        for {set j 1} {$j < [llength $ss]} {incr j} {
            set a [lindex $ss [expr {$j - 1}]]; set b [lindex $ss $j]
            if {($a - $lev) * ($b - $lev) <= 0 && $a != $b} {
                set x [expr {[lindex $vs [expr {$j - 1}]] + 0.01 * ($lev - $a) / ($b - $a)}]
                break
            }
        }
        lappend out $x
    }
    return $out
}

proc f3 {x} { if {[string is double -strict $x]} { return [format %.3f $x] }; return $x }

puts "# tclsh sizer/turnon.tcl: each unit's turn-on against VCTRL by the sizer's law"
puts "# (C-V tables of make cv in [file tail $dir]/, tank swing a side A of settings::tank_A at"
puts "# VCTRL 0.3 / 0.9 / 1.5 V); v10 v50 v90: VCTRL (V) at 10, 50, 90% of the unit's whole rise"
puts "# (depleted to inverted; -: not reached by 1.6 V)"
foreach c $settings::corners {
    foreach k $kinds {
        set f [file join $dir [settings::cv_name $c $k].csv]
        if {[file exists $f]} { varcost::load_csv $c $f $k } else { varcost::sweep $c $dir $k }
    }
    set as [lmap v {0.3 0.9 1.5} {format %.3f [settings::amp $c $v]}]
    puts ""
    puts "## $c: A = [join $as { / }] V"
    puts [format "%-5s %-6s %7s %8s %7s %7s %7s %s" unit kind tap/V W/um v10 v50 v90 "gate swing at 0.9 V"]
    set i 0
    foreach t $taps w $widths {
        set well [settings::well $i]
        lassign [crossings $c $t $well] v10 v50 v90
        set a [lindex [varcost::unit_series $c $t 0.9 $well] 2]
        puts [format "%-5d %-6s %7.3f %8.2f %7s %7s %7s %.3f" $i $well $t $w [f3 $v10] [f3 $v50] [f3 $v90] $a]
        incr i
    }
    # a pfet_01v8 unit at the top tap, for comparison
    set t [lindex $taps end]
    lassign [crossings $c $t hvt] v10 v50 v90
    puts [format "%-5s %-6s %7.3f %8s %7s %7s %7s (pfet_01v8 at the top tap)" - hvt $t - [f3 $v10] [f3 $v50] [f3 $v90]]
}
