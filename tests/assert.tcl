# ----------------------------------------------------------------------
# tests/assert.tcl: what a test case states
# ----------------------------------------------------------------------
# Loaded by tests/run.tcl into each test file's interpreter.

# check EXPR ?MESSAGE?: EXPR (an expr, evaluated in the caller) must hold
proc check {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} {
        if {$msg eq ""} { set msg "does not hold: $cond" }
        error $msg
    }
}

# check_error SCRIPT PATTERN...: SCRIPT must raise an error whose message
# matches every glob PATTERN (case-insensitive); returns the message
proc check_error {script args} {
    if {![catch {uplevel 1 $script} msg]} {
        error "no error raised by: $script (it returned: $msg)"
    }
    foreach p $args {
        if {![string match -nocase $p $msg]} {
            error "error message '$msg' does not match '$p'"
        }
    }
    return $msg
}

# need FILE: a file the case tests must exist (a missing file is a failure)
proc need {file} {
    if {![file exists [file join $::root $file]]} {
        error "missing $file: the case cannot run (a missing file is a failure)"
    }
}
