# ============================================================================
# ngspice.tcl    one-thread ngspice batch runs with the kit's spiceinit
# ============================================================================

namespace eval ngspice {
    variable kit ihp-sg13g2
}

proc ngspice::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

# Copy the kit's .spiceinit beside the decks of a folder.
proc ngspice::prepare {folder} {
    variable kit
    set spiceinit [file join [pdk_root] $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "ngspice: no kit spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
}

# Evaluate body in the caller with the environment of a one-thread run.
# The kit's .spiceinit names its models through $PDK, which this machine
# sets to another kit, so PDK is set for the body alone. Each name is put
# back by itself, because `array unset env` detaches Tcl's env from the
# process environment, after which children see stale values.
proc ngspice::with_environment {body} {
    variable kit
    global env
    set changes [dict create PDK_ROOT [pdk_root] PDK $kit OMP_NUM_THREADS 1]
    set saved [dict create]
    dict for {name value} $changes {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        dict for {name value} $changes {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset env($name)
            }
        }
    }
}

# First line of a run's output that reports an error, a failed measure or
# a failed step, or "" when there is none. A singular matrix or a failed
# gmin stepping fails the run even when source stepping or the transient
# op then finds an operating point: after a singular matrix that point is
# not unique, and the project's decks go no further than a gmin stepping
# that completes. The echoed title is skipped, since it is the deck's own
# free text.
proc ngspice::error_line {output} {
    set patterns {
        {^\s*(error|fatal)}
        {failed!\s*$}
        {timestep too small}
        {singular matrix}
        {gmin stepping failed}
    }
    foreach line [split $output \n] {
        if {[string match "Circuit: *" $line]} {
            continue
        }
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Run deck (a file inside folder) and return what ngspice printed.
proc ngspice::run {folder deck} {
    prepare $folder
    set here [pwd]
    cd $folder
    set status [with_environment {catch {exec ngspice -b $deck 2>@1} output}]
    cd $here

    set log [file join $folder [file rootname [file tail $deck]].log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    set line [error_line $output]
    if {$status && $line ne ""} {
        error "ngspice: $deck failed: $line (see $log)"
    }
    if {$status} {
        error "ngspice: $deck failed, see $log"
    }
    if {$line ne ""} {
        error "ngspice: $deck: $line (see $log)"
    }
    return $output
}

# Figures printed as "name = number".
proc ngspice::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ngspice::require {figures names deck} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ngspice: $deck printed no $name"
        }
    }
}
