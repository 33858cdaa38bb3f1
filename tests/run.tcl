#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# tests/run.tcl: the sizer test runner
# ----------------------------------------------------------------------
#   tclsh tests/run.tcl    (make test-sizer)
# Sources each tests/test_*.tcl in a fresh interpreter in the checkout's
# root; `case NAME BODY` runs one case, `check`, `check_error` and `need`
# (tests/assert.tcl) state what must hold. A case passes when its body ends
# without an error; any error, a missing file or proc included, fails it
# (no skip). A case on the known misses below prints MISS and does not
# fail; a listed case that passes, or never runs, fails. Prints a line a
# case, the misses and failures again, and last, alone, "N passed, N
# failed"; exits 1 on any failure.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0
set misses {}

# known misses: cases that fail today, kept in and printed, not failing CI
set known {
}
set listed {}
set seen {}

proc case {interp name body} {
    global passed failed misses known listed seen
    lappend seen $name
    set t0 [clock milliseconds]
    set bad [catch {$interp eval $body} msg]
    set ms [expr {[clock milliseconds] - $t0}]
    if {$bad && $name in $known} {
        lappend listed $name
        puts "MISS $name ($ms ms, a known miss): $msg"
    } elseif {$bad} {
        incr failed
        lappend misses $name
        puts "FAIL $name ($ms ms): $msg"
    } elseif {$name in $known} {
        # a listed miss that passes: the list is stale
        incr failed
        lappend misses "$name (passes: take it off the known misses)"
        puts "FAIL $name ($ms ms): passes, but is listed as a known miss"
    } else {
        incr passed
        puts "ok   $name ($ms ms)"
    }
    flush stdout
}

set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "FAIL no test files under tests/"
    incr failed
}
foreach f $files {
    puts "-- [file tail $f]"
    set i [interp create]
    $i eval [list set ::root $root]
    $i eval [list cd $root]
    interp alias $i case {} case $i
    if {[catch {$i eval [list source [file join $root tests assert.tcl]]
                $i eval [list source $f]} msg]} {
        incr failed
        lappend misses "[file tail $f] (outside a case)"
        puts "FAIL [file tail $f] (outside a case): $msg"
    }
    interp delete $i
    cd $root
}
foreach name $known {
    if {$name ni $seen} {
        incr failed
        lappend misses "$name (listed as a known miss, but no such case ran)"
    }
}
if {[llength $listed]} {
    puts "known misses ([llength $listed], not failing): [join $listed {; }]"
}
if {$failed} {
    puts "missed: [join $misses {; }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
