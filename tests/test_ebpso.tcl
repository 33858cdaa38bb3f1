# ----------------------------------------------------------------------
# tests/test_ebpso.tcl: cases of the EB-PSO algorithm
# ----------------------------------------------------------------------
# Cases of sizer/ebpso.tcl. No ngspice: every cost here is a Tcl proc.

source sizer/ebpso.tcl

proc sq {x} { expr {[lindex $x 0] ** 2} }

# zeta1, zeta2 at errors e1, e2, update k of 100 (zeta1 0.1-1, zeta2 0-1,
# alpha1 0.01, alpha2 0.05), checked against the expected pair
proc zeta_is {e1 e2 k reading z1want z2want what} {
    lassign [ebpso::Zeta $e1 $e2 $k 100 0.1 1.0 0.0 1.0 0.01 0.05 $reading] z1 z2
    check {abs($z1 - $z1want) < 1e-12 && abs($z2 - $z2want) < 1e-12} "$what gave $z1 $z2"
}

# a cost from a queue, whatever the point; records each point asked
proc queued {x} {
    global queue asked
    lappend asked $x
    set c [lindex $queue 0]
    set queue [lrange $queue 1 end]
    return $c
}
# Runs the swarm on queued costs; returns {result asked}.
proc run_queued {costs options} {
    global queue asked
    set queue $costs; set asked {}
    set r [ebpso::minimize queued {{x -5 5} {y 0 1}} $options]
    return [list $r $asked]
}

# the specification's: x squared on [-5, 5] to within 1e-3 of its minimum
case "x squared on \[-5, 5\] reaches within 1e-3 of its minimum" {
    set r [ebpso::minimize sq {{x -5 5}}]
    set x [lindex [dict get $r best] 0]
    check {abs($x) <= 1e-3} "best x = $x, more than 1e-3 from the minimum at 0"
    check {[dict get $r cost] <= 1e-3} "best cost [dict get $r cost] above 1e-3"
    check {[dict get $r iterations] == 100} "ran [dict get $r iterations] iterations, not 100"
    check {[llength [dict get $r history]] == 101} "history has [llength [dict get $r history]] entries, not 101"
    check {[dict get $r evaluations] == 35 * 101} "[dict get $r evaluations] cost calls, not 35 x 101"
}

# the specification's: a missing bound fails, with a clear message naming it
case "a missing bound fails with a message naming the variable" {
    check_error {ebpso::minimize sq {{a -1 1} {width 2}}} *'width'* {*both bounds*}
    check_error {ebpso::minimize sq {{gap0 {} 3}}} *'gap0'* {*both bounds*}
    check_error {ebpso::minimize sq {{w1 1 {}}}} *'w1'* {*both bounds*}
    check_error {ebpso::minimize sq {{w2}}} *'w2'* {*both bounds*}
    check_error {ebpso::minimize sq {{w3 0 high}}} *'w3'* {*both bounds*}
    check_error {ebpso::minimize sq {{w4 2 1}}} *'w4'* *below*
    check_error {ebpso::minimize sq {}} *BOUNDS*
}

# the specification's: two unequal costs, either order, the same best point
case "two unequal costs pick the same best point in either order" {
    # in the initial swarm: two particles, no iteration
    foreach costs {{1.0 2.0} {2.0 1.0}} {
        lassign [run_queued $costs {-population 2 -iterations 0}] r asked
        set low [lindex $asked [lsearch -exact $costs 1.0]]
        check {[dict get $r best] eq $low} "costs in order {$costs}: best [dict get $r best], not the point of cost 1.0 ($low)"
        check {[dict get $r cost] == 1.0} "costs in order {$costs}: best cost [dict get $r cost]"
    }
    # in the iteration loop: one particle, one iteration
    foreach costs {{1.0 2.0} {2.0 1.0}} {
        lassign [run_queued $costs {-population 1 -iterations 1}] r asked
        check {[lindex $asked 0] ne [lindex $asked 1]} "the particle did not move"
        set low [lindex $asked [lsearch -exact $costs 1.0]]
        check {[dict get $r best] eq $low} "loop, costs in order {$costs}: best [dict get $r best], not $low"
    }
    # equal costs keep the first (gbest moves only on a strictly lower cost)
    lassign [run_queued {1.0 1.0} {-population 2 -iterations 0}] r asked
    check {[dict get $r best] eq [lindex $asked 0]} "an equal cost replaced gbest"
}

# R4(e): a NaN or a non-numeric cost counts as +Inf and does not freeze gbest
proc first_bad {x} {
    global calls bad
    if {[incr calls] == 1} { return $bad }
    return [sq $x]
}
proc half_nan {x} {
    if {[lindex $x 0] > 0} { return NaN }
    return [sq $x]
}
case "a NaN or non-numeric cost counts as +Inf and does not freeze gbest" {
    foreach b {NaN nan -Inf Inf abc {} 1e999} {
        set ::calls 0; set ::bad $b
        set r [ebpso::minimize first_bad {{x -5 5}}]
        set x [lindex [dict get $r best] 0]
        check {abs($x) <= 1e-3} "first cost '$b': best x = $x, gbest frozen"
        check {[string is double -strict [dict get $r cost]] && [dict get $r cost] < 1e-3} "first cost '$b': best cost [dict get $r cost]"
    }
    set r [ebpso::minimize half_nan {{x -5 5}}]
    check {abs([lindex [dict get $r best] 0]) <= 1e-3} "NaN on half the range: best [dict get $r best]"
    foreach h [dict get $r history] {
        check {[string is double -strict $h] && [ebpso::AsCost $h] eq $h || $h == Inf} "history holds '$h'"
        check {![string equal -nocase $h nan]} "a NaN entered the history"
    }
}

proc all_nan {x} { return NaN }
case "every cost non-finite is an error, not a best point" {
    check_error {ebpso::minimize all_nan {{x -5 5}} {-population 3 -iterations 2}} *non-finite* {*no best point*}
}

case "the same seed gives the same result twice" {
    set b {{a -5 5} {b 0 10} {c 1 2}}
    proc bowl {x} { lassign $x a b c; expr {($a - 1)**2 + ($b - 3)**2 + 10 * ($c - 1.5)**2} }
    set r1 [ebpso::minimize bowl $b {-seed 7 -iterations 30}]
    set r2 [ebpso::minimize bowl $b {-seed 7 -iterations 30}]
    check {$r1 eq $r2} "two runs at seed 7 differ"
    # and the seed is what sets it (Tcl's rand() is not used)
    expr {srand(99)}
    set r3 [ebpso::minimize bowl $b {-seed 7 -iterations 30}]
    check {$r1 eq $r3} "Tcl's rand() state changed the run"
    set r4 [ebpso::minimize bowl $b {-seed 8 -iterations 30}]
    check {[dict get $r1 history] ne [dict get $r4 history]} "seeds 7 and 8 gave the same run"
}

case "plain PSO is the same swarm with zeta1 = zeta2 = 1" {
    set r [ebpso::minimize sq {{x -5 5}} {-zeta1 {1 1} -zeta2 {1 1}}]
    check {abs([lindex [dict get $r best] 0]) <= 1e-3} "plain PSO best [dict get $r best]"
    set e [ebpso::minimize sq {{x -5 5}}]
    check {[dict get $r history] ne [dict get $e history]} "plain and EB-PSO ran the same swarm"
    # the same initial swarm (same seed): equal history at element 0
    check {[lindex [dict get $r history] 0] == [lindex [dict get $e history] 0]} "initial swarms differ"
}

case "the result dict: history, converged, named, monotone gbest" {
    set r [ebpso::minimize sq {{x -5 5}} {-iterations 40}]
    set h [dict get $r history]
    check {[llength $h] == 41}
    for {set i 1} {$i < [llength $h]} {incr i} {
        check {[lindex $h $i] <= [lindex $h [expr {$i - 1}]]} "gbest rose at iteration $i"
    }
    set k [dict get $r converged]
    check {$k >= 0 && $k <= 40} "converged = $k"
    set fin [dict get $r cost]
    foreach v [lrange $h $k end] { check {abs($v - $fin) <= 1e-6} "history after converged moves by more than 1e-6" }
    if {$k > 0} {
        check {abs([lindex $h [expr {$k - 1}]] - $fin) > 1e-6} "converged is not the first such index"
    }
    check {[dict get [dict get $r named] x] == [lindex [dict get $r best] 0]}
}

case "positions stay inside the bounds" {
    proc edge {x} {
        global outside
        foreach v $x l {0 -1} h {1 3} { if {$v < $l || $v > $h} { lappend outside $x } }
        # minimum at the corner (1, -1): the swarm presses on both walls
        expr {-[lindex $x 0] + [lindex $x 1]}
    }
    set ::outside {}
    set r [ebpso::minimize edge {{p 0 1} {q -1 3}} {-iterations 30}]
    check {[llength $::outside] == 0} "points outside the bounds: [lrange $::outside 0 3]"
    check {abs([lindex [dict get $r best] 0] - 1) < 1e-9 && abs([lindex [dict get $r best] 1] + 1) < 1e-9} "best [dict get $r best], not the corner"
}

case "options: unknown key and bad values are refused" {
    check_error {ebpso::minimize sq {{x -5 5}} {-populaton 10}} {*unknown option*-populaton*}
    check_error {ebpso::minimize sq {{x -5 5}} {-zeta1 {1 0.1}}} *-zeta1*
    check_error {ebpso::minimize sq {{x -5 5}} {-population 0}} *-population*
}

proc boom {x} { error "simulator died" }
case "an error of the cost command is passed on with the point" {
    check_error {ebpso::minimize boom {{x -5 5}}} {*cost command failed*} {*simulator died*}
}

# eq. (7) as decided (the architecture, section "Sizer"), at the defaults
# and in plain mode
case "zeta1 and zeta2 follow eq. 7 (algorithm reading); {1 1} bounds give plain PSO" {
    # far from gbest: z2 = z2max e^(-k/N), z1 = z1min
    zeta_is 0.5 0.2 30 algorithm 0.1 [expr {exp(-0.3)}] "global branch"
    # near gbest, far from pbest: z1 = z1max - (z1max - z1min) e^(-k/N), z2 = z2min
    zeta_is 0.02 0.04 30 algorithm [expr {1 - 0.9 * exp(-0.3)}] 0 "local branch"
    # near both: z1 = z1max, z2 = z2min
    zeta_is 0.005 0.04 30 algorithm 1 0 "settled branch"
    # the thresholds are strict (|e| > alpha)
    zeta_is 0.01 0.05 0 algorithm 1 0 "at the thresholds"
    # plain PSO: every branch gives 1, 1
    foreach {e1 e2 k} {0.5 0.2 0  0.5 0.2 99  0.02 0.04 50  0.0 0.0 10} {
        lassign [ebpso::Zeta $e1 $e2 $k 100 1 1 1 1 0.01 0.05 algorithm] z1 z2
        check {$z1 == 1 && $z2 == 1} "plain mode at e1 $e1 e2 $e2 k $k gave $z1 $z2"
    }
}

proc walk {x} {
    global path
    lappend path $x
    expr {([lindex $x 0] - 4) ** 2 + ([lindex $x 1] + 90) ** 2}
}
case "a step never exceeds 0.2 of the span" {
    # calls come particle by particle: particle j made calls j, j+P, j+2P, ...
    set ::path {}; set P 5
    ebpso::minimize walk {{a -5 5} {b -100 100}} [list -population $P -iterations 40 -w 1 -wdamp 1]
    set big 0
    for {set i $P} {$i < [llength $::path]} {incr i} {
        foreach p [lindex $::path [expr {$i - $P}]] q [lindex $::path $i] s {10 200} {
            set r [expr {abs($q - $p) / $s}]
            if {$r > $big} { set big $r }
        }
    }
    check {$big <= 0.2 + 1e-12} "a step of [format %.3f $big] of the span"
    check {$big > 0.1} "the particles hardly moved ($big): the case shows nothing"
}

# finding T8: zeta2 near gbest, both readings of the paper (-zeta2near)
case "-zeta2near: z2min (algorithm) or z2max (text) near gbest, bad values refused" {
    # near gbest, far from pbest; near both: z2 is z2max in the text reading
    zeta_is 0.02 0.04 30 text [expr {1 - 0.9 * exp(-0.3)}] 1 "text, local branch"
    zeta_is 0.005 0.04 30 text 1 1 "text, settled branch"
    zeta_is 0.005 0.04 30 algorithm 1 0 "algorithm, settled branch"
    # far from gbest both readings decay from z2max
    zeta_is 0.5 0.2 30 text 0.1 [expr {exp(-0.3)}] "text, global branch"
    # through minimize: the readings differ, and both still solve x squared
    set a [ebpso::minimize sq {{x -5 5}} {-zeta2near algorithm}]
    set t [ebpso::minimize sq {{x -5 5}} {-zeta2near text}]
    check {[dict get $a history] ne [dict get $t history]} "both readings ran the same swarm"
    check {[dict get $t cost] <= 1e-3} "text reading: best cost [dict get $t cost]"
    check {[dict get $t near] > 0} "no velocity update came near gbest: the case shows nothing"
    # the default is the sizer's chosen reading
    set s [ebpso::minimize sq {{x -5 5}}]
    set dflt [dict get $ebpso::defaults -zeta2near]
    set same [expr {$dflt eq "text" ? $t : $a}]
    check {[dict get $s history] eq [dict get $same history]} "the default is not -zeta2near $dflt"
    # a bad reading fails with a message naming the option and the readings
    check_error {ebpso::minimize sq {{x -5 5}} {-zeta2near max}} *-zeta2near* *algorithm* *text* *'max'*
    check_error {ebpso::minimize sq {{x -5 5}} {-zeta2near {}}} *-zeta2near*
}

# bad bounds: refused before any cost call
proc counted {x} { incr ::calls; expr {[lindex $x 0] ** 2} }
# refused BOUNDS PATTERN...: an error matching every PATTERN, no cost call
proc refused {bounds args} {
    set ::calls 0
    set msg [check_error [list ebpso::minimize counted $bounds {-population 2 -iterations 1}] {*}$args]
    check {$::calls == 0} "bounds {$bounds}: $::calls cost calls before the refusal"
    return $msg
}
case "a bound whose span is not finite is refused before any cost call, naming the variable" {
    foreach {lo hi} {-Inf 5  0 Inf  -Inf Inf  NaN 1  0 NaN  0 1e999  -1e999 0
                     abc 1  0 {}  -1e308 1e308  -1.7e308 1.7e308} {
        refused [list {a -1 1} [list width $lo $hi]] *'width'* *finite*
    }
}
case "a bound entry that is not a list of three is refused, naming its index and text" {
    foreach entry [list {w 0 1 2} {} {w} {w 0} "w \{0 1" {w 0 1 {} x}] {
        refused [list {a -1 1} $entry] {*entry 1*} *[string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $entry]*
    }
    refused {{w 0 1 2}} {*entry 0*}
}

# a cost that ends with break, continue, return or another code
proc ends_with {x} { lappend ::asked $x; return -code $::code "" }
case "a cost ending with break, continue, return or another code is an error with the code and the point" {
    foreach ::code {break continue return 7} num {3 4 2 7} {
        set ::asked {}
        set msg [check_error {ebpso::minimize ends_with {{x -5 5} {y 0 1}}} "*code $num*" *$::code*]
        check {[llength $::asked] == 1} "code $::code: [llength $::asked] cost calls, not 1"
        lassign [lindex $::asked 0] x y
        check {[string match "*x = $x*" $msg] && [string match "*y = $y*" $msg]} "code $::code: the point x = $x, y = $y is not in '$msg'"
    }
}
proc fails_at {x} { lappend ::asked $x; return -code error -errorcode {SIM DIED} "simulator died" }
case "an error of the cost is passed on with its code and the point, named" {
    set ::asked {}
    set msg [check_error {ebpso::minimize fails_at {{x -5 5} {y 0 1}}} {*simulator died*}]
    check {$::errorCode eq {SIM DIED}} "the cost's error code became '$::errorCode'"
    lassign [lindex $::asked 0] x y
    check {[string match "*x = $x*" $msg] && [string match "*y = $y*" $msg]} "the point x = $x, y = $y is not in '$msg'"
}
