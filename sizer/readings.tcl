# ----------------------------------------------------------------------
# sizer/readings.tcl: the two readings of zeta2 near gbest
# ----------------------------------------------------------------------
#   tclsh sizer/readings.tcl ?-varactor CORNER? ?OUT?
# Finding T8: zeta2 with |e2| <= alpha2 is z2min in Algorithm 1 and eq. (7)
# ("algorithm"), z2max in the abstract and Section III ("text"). Both, and
# plain PSO, with the sizer's options, seeds 1-10, on: x squared on [-5, 5];
# Rosenbrock, 10 variables on [-2, 2]; a shifted ellipsoid, 12 variables,
# condition 1e4; with -varactor, the varactor cost at CORNER, seeds 1-5
# (tables from build/size, else one sweep each). Prints per case and
# reading: median and worst cost, seeds on target, mean "converged"
# iteration, seeds still improving after iteration 90, share of updates
# near gbest.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ebpso.tcl]
source [file join $here settings.tcl]
source [file join $here runstats.tcl]

set cmdline [join $argv { }]
set vcorner ""
if {[lindex $argv 0] eq "-varactor"} {
    set vcorner [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set out stdout
if {[llength $argv] >= 1} { set out [open [lindex $argv 0] w] }

# ---- cases ---------------------------------------------------------------
proc sq {x} { expr {[lindex $x 0] ** 2} }
proc rosen {x} {
    set s 0.0
    foreach a [lrange $x 0 end-1] b [lrange $x 1 end] {
        set s [expr {$s + 100.0 * ($b - $a * $a) ** 2 + (1.0 - $a) ** 2}]
    }
    return $s
}
# ellipsoid: axis i weighted 10^(4 i/11), centre 0.37 i - 2 (off the middle)
proc ellip {x} {
    set s 0.0; set i 0
    foreach v $x {
        set s [expr {$s + 10.0 ** (4.0 * $i / 11.0) * ($v - (0.37 * $i - 2.0)) ** 2}]
        incr i
    }
    return $s
}

# one case: NAME COSTCMD BOUNDS TARGET SEEDS; both readings
proc compare {name cmd bounds target seeds} {
    global out
    puts $out "## $name (target: cost <= $target)"
    puts $out [format "%-9s | %-11s %-11s %-7s %-9s %-6s %s" reading median worst on_tgt conv late near]
    foreach reading {algorithm text plain} {
        set costs {}; set conv {}; set hit 0; set late 0; set near {}
        foreach seed $seeds {
            set o [dict merge $settings::pso_options [list -seed $seed]]
            if {$reading eq "plain"} {
                set o [dict merge $o {-zeta1 {1 1} -zeta2 {1 1}}]
            } else {
                dict set o -zeta2near $reading
            }
            set r [ebpso::minimize $cmd $bounds $o]
            lappend near [expr {100.0 * [dict get $r near] / ([dict get $r evaluations] - [dict get $o -population])}]
            set c [dict get $r cost]
            lappend costs $c; lappend conv [dict get $r converged]
            if {$c <= $target} { incr hit }
            # still improving: gbest moved by > 1e-6 relative after iteration 90
            set h [dict get $r history]
            if {abs([lindex $h 90] - $c) > 1e-6 * max(1.0, abs($c))} { incr late }
        }
        puts $out [format "%-9s | %-11.4g %-11.4g %2d/%-4d %-9.1f %2d/%-3d %.0f%%" $reading \
            [median $costs] [tcl::mathfunc::max {*}$costs] $hit [llength $seeds] [mean $conv] \
            $late [llength $seeds] [mean $near]]
        flush $out
    }
    puts $out ""
}

puts $out "# zeta2 near gbest: Algorithm 1 / eq. (7) (z2min) against the abstract and"
puts $out "# Section III (z2max); made by: tclsh sizer/readings.tcl $cmdline"
puts $out "# options: sizer/settings.tcl pso_options (population 35, 100 iterations,"
puts $out "#   c1 3, c2 1, w 1 x 0.995, zeta1 \[0.1, 1\], zeta2 \[0, 1\], alpha1 0.01,"
puts $out "#   alpha2 0.05, vmax 0.2 span); seeds 1-10"
puts $out "# columns: median and worst final cost; seeds on target; mean converged"
puts $out "#   iteration (gbest within 1e-6 of its final value after it); seeds whose"
puts $out "#   gbest still moved after iteration 90; near: share of velocity updates"
puts $out "#   with |e2| <= alpha2 (where the readings differ); plain: the same swarm"
puts $out "#   with zeta1 = zeta2 = 1 (reference)"
puts $out ""
set seeds {1 2 3 4 5 6 7 8 9 10}
compare "x squared on \[-5, 5\]" sq {{x -5 5}} 1e-3 $seeds
set b {}
for {set i 0} {$i < 10} {incr i} { lappend b [list x$i -2 2] }
compare "Rosenbrock, 10 variables on \[-2, 2\]" rosen $b 1e-1 $seeds
set b {}
for {set i 0} {$i < 12} {incr i} { lappend b [list x$i -5 5] }
compare "shifted ellipsoid, 12 variables on \[-5, 5\], condition 1e4" ellip $b 1e-3 $seeds

if {$vcorner ne ""} {
    source [file join $here cost.tcl]
    varcost::prepare $vcorner [file join $root build size]
    set nb [llength [varcost::bounds]]; set ng [varcost::ngaps]
    compare "varactor cost at $vcorner ($nb variables: $ng gaps, [expr {$nb - $ng}] widths)" \
        [list varcost::cost $vcorner] [varcost::bounds] 1.5 {1 2 3 4 5}
}
if {$out ne "stdout"} { close $out }
