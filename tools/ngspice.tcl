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

# Run deck (a file inside folder) and return what ngspice printed. The
# kit's .spiceinit names its models through $PDK, which this machine sets
# to another kit, so PDK is set for the run alone.
proc ngspice::run {folder deck} {
    variable kit
    global env
    set spiceinit [file join [pdk_root] $kit libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "ngspice: no kit spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]

    set saved [array get env]
    set env(PDK_ROOT)        [pdk_root]
    set env(PDK)             $kit
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    array unset env
    array set env $saved

    set log [file join $folder [file rootname [file tail $deck]].log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "ngspice: $deck failed, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: $deck: $line (see $log)"
        }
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
