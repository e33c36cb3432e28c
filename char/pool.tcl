# ============================================================================
# pool.tcl    ngspice job pool, one deck per worker
# ============================================================================

namespace eval pool {
    variable queue   {}
    variable running 0
    variable results {}
    variable event   0
    variable buffers {}
}

# Worker count: the JOBS argument if given, else the machine's cores.
proc pool::workers {requested} {
    if {$requested ne ""} {
        if {![string is integer -strict $requested] || $requested < 1} {
            error "pool: worker count must be a positive integer, not '$requested'"
        }
        return $requested
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        error "pool: nproc failed: $count"
    }
    return $count
}

# Run every job, a dict with folder and deck (a file name in the folder),
# with at most workers decks at once. Returns a dict from folder to the
# run's output. Every deck runs to its end before a failure is raised.
proc pool::run {jobs workers} {
    variable queue
    variable running
    variable results

    foreach job $jobs {
        ngspice::prepare [dict get $job folder]
    }

    set queue $jobs
    set running 0
    set results [dict create]
    ngspice::with_environment {
        while {[llength $queue] > 0 || $running > 0} {
            while {$running < $workers && [llength $queue] > 0} {
                set job [lindex $queue 0]
                set queue [lrange $queue 1 end]
                start $job
            }
            vwait ::pool::event
        }
    }

    set failures {}
    dict for {folder result} $results {
        if {[dict get $result status] != 0} {
            lappend failures "[dict get $result deck] in $folder ([dict get $result message])"
        }
    }
    if {[llength $failures] > 0} {
        error "pool: ngspice failed: [join $failures {; }]"
    }
    set outputs [dict create]
    dict for {folder result} $results {
        dict set outputs $folder [dict get $result output]
    }
    return $outputs
}

proc pool::start {job} {
    variable running
    set folder [dict get $job folder]
    set deck   [dict get $job deck]
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$status} {
        finish $folder $deck 1 "" "cannot start ngspice: $channel"
        return
    }
    incr running
    dict set ::pool::buffers $channel ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::readable $channel $folder $deck]
}

proc pool::readable {channel folder deck} {
    variable running
    variable buffers
    dict append buffers $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    set output [dict get $buffers $channel]
    dict unset buffers $channel
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    finish $folder $deck $status $output $message
}

# Record a finished run, write its log and flag ngspice's error lines.
proc pool::finish {folder deck status output message} {
    variable results
    variable event
    set handle [open [file join $folder [file rootname $deck].log] w]
    puts -nonewline $handle $output
    close $handle
    if {!$status} {
        set message [ngspice::error_line $output]
        set status [expr {$message ne ""}]
    }
    dict set results $folder [dict create deck $deck status $status \
                                  output $output message $message]
    set event 1
}
