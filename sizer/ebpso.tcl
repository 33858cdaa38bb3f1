# ----------------------------------------------------------------------
# sizer/ebpso.tcl: Error-Bound Particle Swarm Optimization
# ----------------------------------------------------------------------
# sizer/ebpso.tcl -- Error-Bound Particle Swarm Optimization (EB-PSO)
#
# The algorithm of "An Error Bound Particle Swarm Optimization for Analog
# Circuit Sizing" (references/error-bound-pso-for-analog-circuit-sizing.txt):
# its Algorithm 1, velocity update eq. (6), position update eq. (2), and the
# error-dependent weights zeta1, zeta2 of eq. (7). This file holds the
# algorithm only; the cost lives in sizer/cost.tcl.
#
#   source sizer/ebpso.tcl
#   set r [ebpso::minimize COSTCMD BOUNDS ?OPTIONS?]
#
# COSTCMD  a command prefix, called at global level with one argument, the
#          list of values in BOUNDS order; it returns a number. A non-numeric
#          or non-finite answer (NaN, Inf, -Inf, "", text) counts as +Inf.
#          An error raised by COSTCMD is passed on, with its error code and
#          the point (name = value); any other code but ok (break, continue,
#          return, ...) is an error naming the code and the point.
# BOUNDS   a list of {name lo hi} triples; every variable needs both bounds,
#          finite, with lo < hi and a finite span. A bad entry is refused,
#          named by its index (from 0) and text, before any cost call.
# OPTIONS  a dict; keys and defaults (the architecture's section "Sizer"):
#          -population 35  -iterations 100 (N)  -c1 3  -c2 1
#          -w 1  -wdamp 0.995  -zeta1 {0.1 1}  -zeta2 {0 1}
#          -alpha1 0.01  -alpha2 0.05  -vmax 0.2 (share of each span)
#          -seed 1  -tol 1e-6 (for "converged", below)
#          -zeta2near text (zeta2 once |e2| <= alpha2: "text", z2max, as
#          the abstract and Section III's last paragraph; "algorithm",
#          z2min, as Algorithm 1 and eq. 7; finding T8, chosen by the
#          comparison of sizer/readings.tcl, runs/size/readings.txt)
#
# Returns a dict:
#   best        values of the best point found (gbest), in BOUNDS order
#   named       the same as a dict name -> value
#   cost        its cost
#   iterations  iterations run (always -iterations: there is no early stop)
#   history     gbest cost after the initial swarm (element 0) and after
#               each iteration k = 1..iterations (element k)
#   converged   the first index k of history such that every later element
#               stays within tol * max(1, |final cost|) of the final cost:
#               the iteration after which gbest no longer changed by more
#               than that tolerance (0 = the initial swarm already had it)
#   evaluations number of cost calls
#   near        velocity updates made with |e2| <= alpha2 (zeta2 = z2near)
#
# Decisions where the paper is loose (architecture, section "Sizer"):
#   - e1 = pbest - x and e2 = gbest - x per particle, each component divided
#     by its variable's span (hi - lo); |e| is the largest component.
#   - if |e2| > alpha2:      z2 = z2max e^(-k/N), z1 = z1min
#     else if |e1| > alpha1: z1 = z1max - (z1max - z1min) e^(-k/N), z2 = z2near
#     else:                  z1 = z1max, z2 = z2near
#     z2near = z2min ("algorithm") or z2max ("text"), option -zeta2near
#     k counts the velocity updates from 0 (the first one) to N-1. Each zeta
#     is then held inside its own [min, max], as the paper's abstract says
#     ("vary exponentially, within the bounds"); at the defaults this never
#     acts (z2max e^(-k/N) >= 0.37 > z2min = 0), and with -zeta1 {1 1}
#     -zeta2 {1 1} it makes z1 = z2 = 1: plain PSO, eq. (1), with the same
#     swarm, seed and damping, and no special switch.
#   - v = w v + z1 c1 r1 (pbest - x) + z2 c2 r2 (gbest - x)    (eq. 6)
#     with r1, r2 drawn per component; |v_i| <= vmax * span_i; x = x + v
#     (eq. 2); x_i clamped to [lo_i, hi_i], and a clamped component's
#     velocity set to zero (the wall absorbs it, so the particle does not keep
#     pressing on it).
#   - w starts at -w and is multiplied by -wdamp after each iteration.
#   - Start: positions uniform in the bounds, velocities uniform in
#     +-vmax*span (the paper: "uniform random velocity and position").
#   - gbest starts at +Inf and changes only on a strictly lower cost, so the
#     point kept does not depend on the order in which costs arrive, and a
#     NaN can never become gbest (in Tcl, NaN < x and x < NaN are both 0:
#     a NaN gbest would freeze). pbest follows the same rule.
#   - If every cost evaluated is non-finite there is no best point: an error.
#   - Random numbers come from this file's own generator (the 48-bit linear
#     congruential one of drand48), seeded by -seed, so a run does not
#     depend on, or disturb, Tcl's rand().

package require Tcl 8.6

namespace eval ebpso {
    namespace export minimize
    variable defaults [dict create \
        -population 35 -iterations 100 -c1 3.0 -c2 1.0 -w 1.0 -wdamp 0.995 \
        -zeta1 {0.1 1.0} -zeta2 {0.0 1.0} -alpha1 0.01 -alpha2 0.05 \
        -vmax 0.2 -seed 1 -tol 1e-6 -zeta2near text]
    variable rngState 0
}

# ---- random numbers: drand48's LCG, x' = (a x + c) mod 2^48 ----------------
proc ebpso::Seed {seed} {
    variable rngState
    set rngState [expr {(((wide($seed) & 0xFFFFFFFF) << 16) | 0x330E) & 0xFFFFFFFFFFFF}]
}
proc ebpso::Rand {} {
    variable rngState
    set rngState [expr {(0x5DEECE66D * $rngState + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {$rngState / 281474976710656.0}]
}

# a finite number? (x - x fails in Tcl for NaN and +-Inf)
proc ebpso::Finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {$v - $v}}]}
}

# ---- a cost answer as a number: non-numeric or non-finite -> +Inf ----------
proc ebpso::AsCost {value} {
    if {![Finite $value]} { return Inf }
    return [expr {double($value)}]
}

# strictly lower, with +Inf (the only non-finite value kept) never lower
proc ebpso::Lower {a b} {
    if {$a == Inf} { return 0 }
    if {$b == Inf} { return 1 }
    return [expr {$a < $b}]
}

proc ebpso::Fail {msg} {
    return -code error -errorcode {EBPSO USAGE} "ebpso::minimize: $msg"
}

# ---- checks of BOUNDS and OPTIONS ------------------------------------------
proc ebpso::CheckBounds {bounds} {
    if {[catch {llength $bounds} n] || $n == 0} {
        Fail "BOUNDS must be a non-empty list of {name lo hi} triples"
    }
    set names {}; set lo {}; set hi {}
    set i 0
    foreach b $bounds {
        # entry shape: a list of three
        set entry "bound entry $i {$b}"
        set three "$entry is not a list of three (name lo hi)"
        if {[catch {llength $b} len]} { Fail "$three: it is not a list" }
        if {$len == 0} { Fail "$three: it is empty" }
        set name [lindex $b 0]
        if {$len < 3} { Fail "$three: variable '$name' needs both bounds (lo and hi)" }
        if {$len > 3} { Fail "$three: variable '$name' has $len elements" }
        lassign $b name l h
        if {$name eq ""} { Fail "$entry has no variable name" }
        if {$name in $names} { Fail "variable '$name' is bounded twice (again in $entry)" }
        # finite bounds, finite span
        foreach {which v} [list lower $l upper $h] {
            if {![Finite $v]} {
                Fail "variable '$name' needs both bounds: its $which bound '$v' is not a finite number"
            }
        }
        if {![Finite [expr {double($h) - double($l)}]]} {
            Fail "variable '$name': its span hi - lo = $h - ($l) is not finite"
        }
        if {!($l < $h)} {
            Fail "variable '$name': lower bound $l must be below upper bound $h"
        }
        lappend names $name; lappend lo [expr {double($l)}]; lappend hi [expr {double($h)}]
        incr i
    }
    return [list $names $lo $hi]
}

proc ebpso::CheckOptions {options} {
    variable defaults
    if {[catch {dict size $options}] } { Fail "OPTIONS must be a dict, got {$options}" }
    dict for {k v} $options {
        if {![dict exists $defaults $k]} {
            Fail "unknown option '$k' (known: [join [dict keys $defaults] {, }])"
        }
    }
    set o [dict merge $defaults $options]
    foreach k {-population -iterations -seed} {
        set v [dict get $o $k]
        if {![string is entier -strict $v]} { Fail "option $k must be an integer, got '$v'" }
    }
    if {[dict get $o -population] < 1} { Fail "option -population must be at least 1" }
    if {[dict get $o -iterations] < 0} { Fail "option -iterations must be at least 0" }
    foreach k {-c1 -c2 -w -wdamp -alpha1 -alpha2 -vmax -tol} {
        set v [dict get $o $k]
        if {![Finite $v] || $v < 0} {
            Fail "option $k must be a finite number >= 0, got '$v'"
        }
    }
    if {[dict get $o -vmax] <= 0} { Fail "option -vmax must be above 0" }
    if {[dict get $o -zeta2near] ni {algorithm text}} {
        Fail "option -zeta2near must be algorithm or text, got '[dict get $o -zeta2near]'"
    }
    foreach k {-zeta1 -zeta2} {
        set v [dict get $o $k]
        if {[llength $v] != 2} { Fail "option $k must be {min max}, got {$v}" }
        lassign $v mn mx
        if {![Finite $mn] || ![Finite $mx] || $mn > $mx} {
            Fail "option $k must be {min max} with finite min <= max, got {$v}"
        }
    }
    return $o
}

# largest component of (a - b) / span
proc ebpso::Err {a b span} {
    set e 0.0
    foreach ai $a bi $b s $span {
        set d [expr {abs($ai - $bi) / $s}]
        if {$d > $e} { set e $d }
    }
    return $e
}

proc ebpso::Clamp {v lo hi} {
    expr {$v < $lo ? $lo : ($v > $hi ? $hi : $v)}
}

# a point as "name = value, ..."
proc ebpso::Point {names x} {
    join [lmap n $names v $x {string cat $n " = " $v}] ", "
}

# the cost at point x, as a number (+Inf for anything non-finite); an error
# of the cost, or any code but ok and error, is an error naming the point
proc ebpso::Cost {costcmd names x} {
    set code [catch {uplevel #0 [linsert $costcmd end $x]} answer opts]
    if {$code == 0} { return [AsCost $answer] }
    if {$code == 1} {
        return -code error -errorcode [dict get $opts -errorcode] \
            "ebpso::minimize: the cost command failed at [Point $names $x]: $answer"
    }
    set what [expr {$code in {2 3 4} ? " ([lindex {- - return break continue} $code])" : ""}]
    return -code error -errorcode [list EBPSO CODE $code] \
        "ebpso::minimize: the cost command ended with code $code$what, not a value, at [Point $names $x]"
}

# zeta1 and zeta2 (eq. 7, as decided in the header) for normalised errors
# e1, e2 at velocity update k of N; READING: zeta2 near gbest (-zeta2near);
# returns {z1 z2}
proc ebpso::Zeta {e1 e2 k N z1min z1max z2min z2max alpha1 alpha2 reading} {
    set decay [expr {exp(-double($k) / max($N, 1))}]
    set z2near [expr {$reading eq "text" ? $z2max : $z2min}]
    if {$e2 > $alpha2} {
        set z2 [expr {$z2max * $decay}]
        set z1 $z1min
    } elseif {$e1 > $alpha1} {
        set z1 [expr {$z1max - ($z1max - $z1min) * $decay}]
        set z2 $z2near
    } else {
        set z1 $z1max
        set z2 $z2near
    }
    return [list [Clamp $z1 $z1min $z1max] [Clamp $z2 $z2min $z2max]]
}

# ---- the swarm --------------------------------------------------------------
proc ebpso::minimize {costcmd bounds {options {}}} {
    lassign [CheckBounds $bounds] names lo hi
    set o [CheckOptions $options]
    dict with o {}
    # (dict with set the local variables -population, -iterations, ...)
    set P ${-population}; set N ${-iterations}
    set c1 ${-c1}; set c2 ${-c2}; set w ${-w}; set wdamp ${-wdamp}
    lassign ${-zeta1} z1min z1max
    lassign ${-zeta2} z2min z2max
    set alpha1 ${-alpha1}; set alpha2 ${-alpha2}; set tol ${-tol}
    set reading ${-zeta2near}
    set span {}; set vlim {}
    foreach l $lo h $hi {
        lappend span [expr {$h - $l}]
        lappend vlim [expr {${-vmax} * ($h - $l)}]
    }
    Seed ${-seed}

    # initial swarm (Algorithm 1, lines 3-9)
    set gbest {}; set gcost Inf; set evals 0; set near 0
    for {set j 0} {$j < $P} {incr j} {
        set x {}; set v {}
        foreach l $lo s $span vm $vlim {
            lappend x [expr {$l + [Rand] * $s}]
            lappend v [expr {(2.0 * [Rand] - 1.0) * $vm}]
        }
        set c [Cost $costcmd $names $x]; incr evals
        lappend X $x; lappend V $v; lappend PB $x; lappend PC $c
        if {[Lower $c $gcost]} { set gbest $x; set gcost $c }
    }
    set history [list $gcost]

    # iterations k = 0 .. N-1 (Algorithm 1, lines 10-29)
    for {set k 0} {$k < $N} {incr k} {
        for {set j 0} {$j < $P} {incr j} {
            set x [lindex $X $j]; set v [lindex $V $j]; set pb [lindex $PB $j]
            # errors e1, e2 (eq. 3, 4), normalised, largest component
            set e1 [Err $pb $x $span]
            set e2 [expr {$gcost == Inf ? Inf : [Err $gbest $x $span]}]
            if {$e2 <= $alpha2} { incr near }
            lassign [Zeta $e1 $e2 $k $N $z1min $z1max $z2min $z2max $alpha1 $alpha2 $reading] z1 z2
            # velocity (eq. 6) and position (eq. 2); with no gbest yet (every
            # cost so far non-finite) the social term is left out
            set gb [expr {$gcost == Inf ? $x : $gbest}]
            set nx {}; set nv {}
            foreach xi $x vi $v pi $pb gi $gb l $lo h $hi vm $vlim {
                set r1 [Rand]; set r2 [Rand]
                set vi [expr {$w * $vi + $z1 * $c1 * $r1 * ($pi - $xi)
                                       + $z2 * $c2 * $r2 * ($gi - $xi)}]
                set vi [Clamp $vi [expr {-$vm}] $vm]
                set xi [expr {$xi + $vi}]
                if {$xi < $l} { set xi $l; set vi 0.0 }
                if {$xi > $h} { set xi $h; set vi 0.0 }
                lappend nx $xi; lappend nv $vi
            }
            set c [Cost $costcmd $names $nx]; incr evals
            lset X $j $nx; lset V $j $nv
            if {[Lower $c [lindex $PC $j]]} { lset PB $j $nx; lset PC $j $c }
            if {[Lower $c $gcost]} { set gbest $nx; set gcost $c }
        }
        set w [expr {$w * $wdamp}]
        lappend history $gcost
    }

    if {$gcost == Inf} {
        return -code error -errorcode {EBPSO NOFINITE} \
            "ebpso::minimize: every cost was non-finite or non-numeric ($evals evaluations): no best point"
    }
    # converged: first history index after which gbest stays within tolerance
    set band [expr {$tol * max(1.0, abs($gcost))}]
    set converged [expr {[llength $history] - 1}]
    for {set i [expr {[llength $history] - 1}]} {$i >= 0} {incr i -1} {
        set h [lindex $history $i]
        if {$h == Inf || abs($h - $gcost) > $band} { break }
        set converged $i
    }
    set named [dict create]
    foreach n $names b $gbest { dict set named $n $b }
    return [dict create best $gbest named $named cost $gcost iterations $N \
                history $history converged $converged evaluations $evals near $near]
}
