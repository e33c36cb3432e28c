# ============================================================================
# all.tcl    runner for the project's own tests
# ============================================================================

namespace eval testing {
    variable passed 0
    variable failed 0
    variable misses {}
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

# A listed miss is a case that the project fails today, kept with its
# reason and a pattern of today's wrong result. It is printed and does not
# fail the run while it fails that way. It fails the run once it passes,
# so that the list stays true, and when it goes wrong in another way,
# such as a missing tool.
proc testing::run_miss {child file name reason body expect failure} {
    variable misses
    if {[catch {$child eval $body} result]} {
        set result "error: $result"
    }
    if {$result eq $expect} {
        record_failure $file "$name: listed as a miss, but it passes now"
        return
    }
    if {![string match $failure $result]} {
        record_failure $file "$name: listed as a miss, but got \"$result\""
        return
    }
    lappend misses "MISS [file tail $file]: $name: $reason: got \"[one_line $result]\""
}

# Helpers given to every test file: root, a scratch folder of its own,
# write_file, which writes text into that folder and returns the path,
# read_file, failure, need, which fails on a missing build file, and once.
variable testing::helpers {
    proc write_file {name text} {
        global scratch
        set path [file join $scratch $name]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        return $path
    }

    proc read_file {path} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        return $text
    }

    # Error message of a command, or "no error" when it succeeds.
    proc failure {args} {
        if {![catch {uplevel 1 $args} message]} {
            return "no error"
        }
        return $message
    }

    proc need {path} {
        if {![file isfile $path] || ![file readable $path]} {
            error "missing build file $path"
        }
        return $path
    }

    # Run a command once and hand back its result or its error on every
    # later call, so a failed simulation is reported by each test without
    # rerunning.
    proc once {args} {
        global runs
        if {![info exists runs($args)]} {
            set status [catch {uplevel #0 $args} result]
            set runs($args) [list $status $result]
        }
        lassign $runs($args) status result
        if {$status} {
            error $result
        }
        return $result
    }
}

# Every test file runs in an interpreter of its own, so that helper procs
# and variables of one file cannot leak into the next. Its scratch folder
# is deleted afterwards unless the file sets keep_scratch to keep a failed
# run for reading.
proc testing::run_file {file} {
    global env
    variable helpers
    set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set scratch [file join $temporary \
                     fuvote_[string range [file rootname [file tail $file]] 5 end]_[pid]]
    file mkdir $scratch

    set child [interp create]
    $child alias test testing::run_test $child $file
    $child alias miss testing::run_miss $child $file
    $child eval [list set root [pwd]]
    $child eval [list set scratch $scratch]
    $child eval $helpers
    if {[catch {$child eval [list source $file]} message]} {
        record_failure $file "error outside a test: $message"
    }
    set keep [$child eval {expr {[info exists keep_scratch] && $keep_scratch}}]
    interp delete $child
    if {!$keep} {
        file delete -force $scratch
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# Files named on the command line run alone, for work on one part.
cd [file normalize [file join [file dirname [info script]] ..]]
set files $argv
if {[llength $files] == 0} {
    set files [lsort [glob -nocomplain -directory tests test_*.tcl]]
}
foreach file $files {
    if {![file readable $file]} {
        testing::record_failure $file "no such test file"
        continue
    }
    testing::run_file $file
}
foreach line $testing::misses {
    puts $line
}
puts "[llength $testing::misses] listed misses"
puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
