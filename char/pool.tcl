# ============================================================================
# pool.tcl    ngspice job pool, one deck per worker
# ============================================================================

namespace eval pool {
    variable queue   {}
    variable running 0
    variable results {}
    variable event   0
    variable buffers {}
    variable starts  {}
    # every job run by the last pool::run, in the order started
    variable ran     {}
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
#
# A job may name a follow-up command in its key then. Once the job's deck
# has run cleanly, the command is called with the job and its output and
# returns further jobs, which go to the head of the queue, so that a chain
# of dependent decks is not left to the end of the run.
proc pool::run {jobs workers} {
    variable queue
    variable running
    variable results
    variable starts
    variable ran

    foreach job $jobs {
        ngspice::prepare [dict get $job folder]
    }

    set queue $jobs
    set running 0
    set results [dict create]
    set starts [dict create]
    set ran {}
    ngspice::with_environment {
        while {[llength $queue] > 0 || $running > 0} {
            while {$running < $workers && [llength $queue] > 0} {
                set job [lindex $queue 0]
                set queue [lrange $queue 1 end]
                lappend ran $job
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

# Wall seconds of each deck of the last run, keyed by folder.
proc pool::seconds {} {
    variable results
    set times [dict create]
    dict for {folder result} $results {
        dict set times $folder [dict get $result seconds]
    }
    return $times
}

proc pool::start {job} {
    variable running
    variable starts
    set folder [dict get $job folder]
    set deck   [dict get $job deck]
    dict set starts $folder [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$status} {
        finish $job 1 "" "cannot start ngspice: $channel"
        return
    }
    incr running
    dict set ::pool::buffers $channel ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::readable $channel $job]
}

proc pool::readable {channel job} {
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
    finish $job $status $output $message
}

# Record a finished run, write its log and flag ngspice's error lines,
# then queue the jobs that its follow-up makes.
proc pool::finish {job status output message} {
    variable results
    variable event
    variable starts
    variable queue
    set folder [dict get $job folder]
    set deck   [dict get $job deck]
    set seconds [expr {([clock milliseconds] - [dict get $starts $folder]) / 1000.0}]
    set handle [open [file join $folder [file rootname $deck].log] w]
    puts -nonewline $handle $output
    close $handle
    if {!$status} {
        set message [ngspice::error_line $output]
        set status [expr {$message ne ""}]
    }
    if {!$status && [dict exists $job then]} {
        if {[catch {{*}[dict get $job then] $job $output} more]} {
            set status 1
            set message "follow-up failed: $more"
        } else {
            foreach next $more {
                ngspice::prepare [dict get $next folder]
            }
            set queue [concat $more $queue]
        }
    }
    dict set results $folder [dict create deck $deck status $status \
                                  output $output message $message seconds $seconds]
    set event 1
}
