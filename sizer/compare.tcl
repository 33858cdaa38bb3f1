# ----------------------------------------------------------------------
# sizer/compare.tcl: EB-PSO against plain PSO
# ----------------------------------------------------------------------
#   tclsh sizer/compare.tcl ?OUT?    (recorded: runs/sizer/convergence.txt)
# Plain PSO: the same swarm and seed with -zeta1 {1 1} -zeta2 {1 1}. For
# each seed, the "converged" iteration (sizer/ebpso.tcl) and the best cost:
#   1. x squared on [-5, 5], seeds 1-20, and the first iteration within
#      1e-3 of the minimum
#   2. the varactor cost at tt, seeds 1-5, on the C-V tables under
#      build/size (left by make size or make cv), else one sweep each
# Writes OUT (default: stdout).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ebpso.tcl]
source [file join $here runstats.tcl]

set out stdout
if {[llength $argv] >= 1} { set out [open [lindex $argv 0] w] }

proc sq {x} { expr {[lindex $x 0] ** 2} }

# first history index within tol of target, or "-" if never
proc reached {history target tol} {
    set i 0
    foreach h $history {
        if {$h != Inf && abs($h - $target) <= $tol} { return $i }
        incr i
    }
    return -
}

set plain {-zeta1 {1 1} -zeta2 {1 1}}
puts $out "# EB-PSO against plain PSO (the same swarm, zeta1 = zeta2 = 1)"
puts $out "# made by: tclsh sizer/compare.tcl [join $argv { }]"
puts $out "# options: population 35, 100 iterations, c1 3, c2 1, w 1 x 0.995, vmax 0.2 span;"
puts $out "#   EB-PSO zeta1 in \[0.1, 1\], zeta2 in \[0, 1\], alpha1 0.01, alpha2 0.05"
puts $out "# converged = first iteration after which gbest stays within 1e-6 x max(1, |final|)"
puts $out "#   of its final value (iteration 0 = the initial swarm)"
puts $out ""
puts $out "## x squared on \[-5, 5\]"
puts $out [format "%-5s | %-9s %-8s %-10s | %-9s %-8s %-10s" seed eb_conv eb_1e-3 eb_cost pso_conv pso_1e-3 pso_cost]
set ebc {}; set psc {}; set ebr {}; set psr {}
for {set seed 1} {$seed <= 20} {incr seed} {
    set e [ebpso::minimize sq {{x -5 5}} [list -seed $seed]]
    set p [ebpso::minimize sq {{x -5 5}} [concat $plain -seed $seed]]
    set re [reached [dict get $e history] 0.0 1e-3]
    set rp [reached [dict get $p history] 0.0 1e-3]
    lappend ebc [dict get $e converged]; lappend psc [dict get $p converged]
    if {$re ne "-"} { lappend ebr $re }
    if {$rp ne "-"} { lappend psr $rp }
    puts $out [format "%-5d | %-9d %-8s %-10.3g | %-9d %-8s %-10.3g" $seed \
        [dict get $e converged] $re [dict get $e cost] [dict get $p converged] $rp [dict get $p cost]]
}
puts $out [format "mean  | %-9.1f %-8.1f %-10s | %-9.1f %-8.1f" [mean $ebc] [mean $ebr] "" [mean $psc] [mean $psr]]
puts $out [format "median| %-9.1f %-8.1f %-10s | %-9.1f %-8.1f" [median $ebc] [median $ebr] "" [median $psc] [median $psr]]
flush $out

puts $out ""
puts $out "## varactor cost at tt (sizer/cost.tcl)"
source [file join $here cost.tcl]
# tt tables, one a well of the array
foreach well [varcost::wells] {
    set name [settings::cv_name tt $well].csv
    set csv [file join $root build size $name]
    if {[file exists $csv]} {
        varcost::load_csv tt $csv $well
        puts $out "C-V table: build/size/$name (made by sim/cv.sh before this run)"
    } else {
        varcost::sweep tt [file join $root build size] $well
        puts $out "C-V table: one sweep by sim/cv.sh at tt in this run (n-well on [string toupper $well])"
    }
    varcost::tabulate tt $well
}
puts $out [format "%-5s | %-9s %-10s | %-9s %-10s" seed eb_conv eb_cost pso_conv pso_cost]
set ebc {}; set psc {}
for {set seed 1} {$seed <= 5} {incr seed} {
    set o [dict merge $settings::pso_options [list -seed $seed]]
    set e [ebpso::minimize {varcost::cost tt} [varcost::bounds] $o]
    set p [ebpso::minimize {varcost::cost tt} [varcost::bounds] [dict merge $o $plain]]
    lappend ebc [dict get $e converged]; lappend psc [dict get $p converged]
    puts $out [format "%-5d | %-9d %-10.4f | %-9d %-10.4f" $seed \
        [dict get $e converged] [dict get $e cost] [dict get $p converged] [dict get $p cost]]
    flush $out
}
puts $out [format "mean  | %-9.1f %-10s | %-9.1f" [mean $ebc] "" [mean $psc]]
if {$out ne "stdout"} { close $out }
