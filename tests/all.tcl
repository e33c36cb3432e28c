# ============================================================================
# all.tcl    runner for the project's own tests
# ============================================================================

namespace eval testing {
    variable passed 0
    variable failed 0
}

proc testing::one_line {text} {
    return [string map [list \n { | }] $text]
}

proc testing::record_failure {file text} {
    variable failed
    incr failed
    puts "FAIL [file tail $file]: [one_line $text]"
}

# A test passes when its body, evaluated in the test file's interpreter,
# returns exactly the expected string.
proc testing::run_test {child file name body expect} {
    variable passed
    if {[catch {$child eval $body} result]} {
        record_failure $file "$name: error: $result"
        return
    }
    if {$result ne $expect} {
        record_failure $file "$name: expected \"$expect\", got \"$result\""
        return
    }
    incr passed
}

# Every test file runs in an interpreter of its own, so that helper procs
# and variables of one file cannot leak into the next.
proc testing::run_file {file} {
    set child [interp create]
    $child alias test testing::run_test $child $file
    if {[catch {$child eval [list source $file]} message]} {
        record_failure $file "error outside a test: $message"
    }
    interp delete $child
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

cd [file normalize [file join [file dirname [info script]] ..]]
foreach file [lsort [glob -nocomplain -directory tests test_*.tcl]] {
    testing::run_file $file
}
puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
