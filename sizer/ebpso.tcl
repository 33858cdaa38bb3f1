# ----------------------------------------------------------------------
# sizer/ebpso.tcl: Error-Bound Particle Swarm Optimization
# ----------------------------------------------------------------------
# EB-PSO of "An Error Bound Particle Swarm Optimization for Analog Circuit
# Sizing": Algorithm 1, velocity eq. (6), position eq. (2), weights eq. (7),
# decided where the paper is loose as the architecture, section "Sizer",
# and the design notes, "The sizer", say. The algorithm only, no cost.
#
#   source sizer/ebpso.tcl
#   set r [ebpso::minimize COSTCMD BOUNDS ?OPTIONS?]
#
# COSTCMD  command prefix, called at global level with the point (values in
#          BOUNDS order); a non-numeric or non-finite answer counts as +Inf;
#          its error, break, continue or return: an error naming the point
# BOUNDS   {name lo hi} triples: both bounds finite, lo < hi, span finite
# OPTIONS  a dict over ebpso::defaults (below)
# Returns a dict: best named cost iterations history converged evaluations near

package require Tcl 8.6

namespace eval ebpso {
    namespace export minimize
    variable defaults [dict create]
    # the architecture, section "Sizer"
    dict set defaults -population 35        ;# particles
    dict set defaults -iterations 100       ;# N; no early stop
    dict set defaults -c1 3.0               ;# pull to pbest
    dict set defaults -c2 1.0               ;# pull to gbest
    dict set defaults -w 1.0                ;# inertia at start
    dict set defaults -wdamp 0.995          ;# inertia x this per iteration
    dict set defaults -zeta1 {0.1 1.0}      ;# zeta1 {min max}, eq. 7
    dict set defaults -zeta2 {0.0 1.0}      ;# zeta2 {min max}, eq. 7
    dict set defaults -alpha1 0.01          ;# |e1| threshold, share of span
    dict set defaults -alpha2 0.05          ;# |e2| threshold, share of span
    dict set defaults -vmax 0.2             ;# |v| limit, share of span
    # the project's
    dict set defaults -seed 1               ;# fixed: repeatable runs
    dict set defaults -tol 1e-6             ;# "converged" band, relative
    dict set defaults -zeta2near text       ;# finding T8: z2max near gbest
    variable rngState 0
}

# ---- random numbers: drand48's LCG, own state, not Tcl's rand() ----------
# x' = (a x + c) mod 2^48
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

# zeta1, zeta2 (eq. 7) at normalised errors e1, e2, update k of N;
# READING: zeta2 near gbest (-zeta2near); each held in its {min max};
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
    # (locals -population, -iterations, ... from dict with)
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

    # initial swarm (Algorithm 1, lines 3-9): uniform positions, velocities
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
            # velocity (eq. 6), position (eq. 2); no gbest yet: no social term
            set gb [expr {$gcost == Inf ? $x : $gbest}]
            set nx {}; set nv {}
            foreach xi $x vi $v pi $pb gi $gb l $lo h $hi vm $vlim {
                set r1 [Rand]; set r2 [Rand]
                set vi [expr {$w * $vi + $z1 * $c1 * $r1 * ($pi - $xi)
                                       + $z2 * $c2 * $r2 * ($gi - $xi)}]
                set vi [Clamp $vi [expr {-$vm}] $vm]
                set xi [expr {$xi + $vi}]
                # wall: position clamped, velocity absorbed
                if {$xi < $l} { set xi $l; set vi 0.0 }
                if {$xi > $h} { set xi $h; set vi 0.0 }
                lappend nx $xi; lappend nv $vi
            }
            set c [Cost $costcmd $names $nx]; incr evals
            lset X $j $nx; lset V $j $nv
            # pbest, gbest: strictly lower cost only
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
    # converged: first history index from which gbest stays within
    # tol x max(1, |final|) of the final cost (0: the initial swarm)
    set band [expr {$tol * max(1.0, abs($gcost))}]
    set converged [expr {[llength $history] - 1}]
    for {set i [expr {[llength $history] - 1}]} {$i >= 0} {incr i -1} {
        set h [lindex $history $i]
        if {$h == Inf || abs($h - $gcost) > $band} { break }
        set converged $i
    }
    set named [dict create]
    foreach n $names b $gbest { dict set named $n $b }
    # best: gbest's values; named: name -> value; history: gbest cost after
    # the initial swarm and each iteration; near: updates with |e2| <= alpha2
    return [dict create best $gbest named $named cost $gcost iterations $N \
                history $history converged $converged evaluations $evals near $near]
}
