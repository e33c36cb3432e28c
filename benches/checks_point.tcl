# ============================================================================
# checks_point.tcl    flip-flop timing checks at the stated point
# ============================================================================
#
# Run by signoff as: tclsh benches/checks_point.tcl CELL

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root benches seu.tcl]

namespace eval checks_point {
    # bracket around the Liberty value (s) and its halvings, 0.31 ps
    variable half_width     40e-12
    variable halvings       8
    # halvings of the characteriser's whole bracket, 0.28 ps at 96.6 ps
    variable whole_halvings 13

    # longest time step of a trial (s), a quarter of the characteriser's
    variable step           5e-12

    # allowed error: the larger of a share of the Liberty value and a time
    variable share          0.05
    variable least          2e-12
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Bisections of one flip-flop, each a check of flipflop::checks with one
# case {stored before shown}. A setup or hold is run from both stored
# values, the one that the data change must replace and the one that it
# must keep. Recovery and removal start cleared, and the width cases
# already store both values.
proc checks_point::bisections {ff} {
    set result {}
    foreach check [flipflop::checks $ff] {
        set cases [dict get $check cases]
        if {[dict get $check check] in {setup hold}} {
            set histories {}
            foreach case $cases {
                lassign $case stored before shown
                lappend histories $case [list $shown $before $shown]
            }
            set cases $histories
        }
        foreach case $cases {
            lassign $case stored before shown
            lappend result [dict merge [dict remove $check cases] \
                                [dict create stored $stored before $before shown $shown]]
        }
    }
    return $result
}

# Key of a check in the Liberty file and in this bench's output.
proc checks_point::key {check} {
    return [list [dict get $check check] [dict get $check pin] [dict get $check edge]]
}

# ----------------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------------

# Every timing check of a cell at the stated slew on both pins, in s,
# keyed as key does, read as OpenSTA reads the tables.
proc checks_point::liberty_values {path cell slew card} {
    set library [liberty::read $path [list $cell]]
    set group [liberty::cell $library $cell]
    set scale [liberty::scale $library time]
    set slew_units [expr {$slew / $scale}]
    set values [dict create]
    foreach check [liberty::checks [dict get $card flipflop]] {
        set groups [liberty::required_timings $group [dict get $check pin] \
                        [dict get $check related] [dict get $check timing_type]]
        set value [liberty::constraint $groups [dict get $check table] $slew_units $slew_units]
        dict set values [list [dict get $check kind] [dict get $check pin] \
                             [dict get $check edge]] [expr {$value * $scale}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Bracket {failing passing} around a Liberty value. A width is never
# tried below 0.
proc checks_point::bracket {check value} {
    variable half_width
    set failing [expr {$value - $half_width}]
    if {[dict get $check check] eq "width"} {
        set failing [expr {max(0.0, $failing)}]
    }
    return [list $failing [expr {$value + $half_width}]]
}

# Deck job of one bisection at the stated point, with the stated load on
# both outputs. whole selects the characteriser's whole bracket.
proc checks_point::job {common check value slew load folder {whole 0}} {
    variable halvings
    variable whole_halvings
    set ramp [expr {$slew / 0.6}]
    if {$whole} {
        set bracket [flipflop::bracket [dict get $check check] $ramp $ramp]
        set steps $whole_halvings
    } else {
        set bracket [bracket $check $value]
        set steps $halvings
    }
    set ff [dict get $common ff]
    set line [dict merge $common $check [dict create \
                  expected [decks::levels $ff [dict get $check shown]] \
                  settle $decks::trial_settle load $load \
                  slews [list $slew $slew] bracket $bracket steps $steps whole $whole]]
    file mkdir $folder
    char::write_deck $folder check.sp [decks::check $line]
    return [dict merge $line [dict create folder $folder deck check.sp kind check]]
}

# Passing end of a bisection in s, or {} when its bracket did not hold
# the boundary.
proc checks_point::result {job output} {
    if {[catch {flipflop::bisection $output $job} value options]} {
        if {[dict get $options -errorcode] eq {CHAR UNBRACKETED} && ![dict get $job whole]} {
            return {}
        }
        return -options $options $value
    }
    return $value
}

# Boundary of every bisection, in order. A bisection whose narrow bracket
# misses the boundary runs again over the whole bracket.
proc checks_point::simulate {common bisections liberty slew load folder workers} {
    set jobs {}
    set index 0
    foreach check $bisections {
        set name [format "%02d_%s" $index [join [key $check] _]]
        lappend jobs [job $common $check [dict get $liberty [key $check]] $slew $load \
                          [file join $folder $name]]
        incr index
    }
    set outputs [pool::run $jobs $workers]

    set results {}
    set reruns {}
    foreach job $jobs {
        set value [result $job [dict get $outputs [dict get $job folder]]]
        if {$value eq ""} {
            lappend reruns [llength $results]
            lappend results {}
        } else {
            lappend results $value
        }
    }
    if {[llength $reruns] == 0} {
        return $results
    }

    set jobs {}
    foreach index $reruns {
        set check [lindex $bisections $index]
        set name [format "%02d_%s_whole" $index [join [key $check] _]]
        lappend jobs [job $common $check 0.0 $slew $load [file join $folder $name] 1]
    }
    set outputs [pool::run $jobs $workers]
    foreach job $jobs index $reruns {
        lset results $index [result $job [dict get $outputs [dict get $job folder]]]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# One row per Liberty check: key, Liberty value, cell value (the latest
# boundary over its bisections), error (Liberty less cell), allowed error
# and their ratio. Every Liberty check needs at least one bisection, and
# every bisection a Liberty check.
proc checks_point::compare {liberty bisections results} {
    variable share
    variable least
    if {[llength $bisections] != [llength $results]} {
        error "checks_point: [llength $results] results for [llength $bisections] bisections"
    }
    set cell [dict create]
    foreach check $bisections value $results {
        set key [key $check]
        if {![dict exists $liberty $key]} {
            error "checks_point: the Liberty file has no [join $key { }] check"
        }
        if {![string is double -strict $value]} {
            error "checks_point: [join $key { }] has no boundary: '$value'"
        }
        if {![dict exists $cell $key] || $value > [dict get $cell $key]} {
            dict set cell $key $value
        }
    }
    set rows {}
    dict for {key value} $liberty {
        if {![dict exists $cell $key]} {
            error "checks_point: the [join $key { }] check was not simulated"
        }
        set found [dict get $cell $key]
        set error [expr {$value - $found}]
        set allowed [expr {max($share * abs($value), $least)}]
        lappend rows [dict create key $key liberty $value cell $found error $error \
                          allowed $allowed ratio [expr {abs($error) / $allowed}]]
    }
    return $rows
}

# Largest ratio of the rows.
proc checks_point::worst {rows} {
    if {[llength $rows] == 0} {
        error "checks_point: no check to compare"
    }
    set largest ""
    foreach row $rows {
        if {$largest eq "" || [dict get $row ratio] > $largest} {
            set largest [dict get $row ratio]
        }
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc checks_point::main {arguments} {
    global root env
    if {[llength $arguments] != 1} {
        error "checks_point: usage: tclsh benches/checks_point.tcl CELL"
    }
    set cell [lindex $arguments 0]
    lassign [seu::signoff_run checks_point] folder header netlist vdd
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "checks_point: SIGNOFF_CORNER is not set; run this bench from signoff"
    }
    set corner $env(SIGNOFF_CORNER)

    set card [card::read [file join $root cells $cell $cell.card.tcl]]
    if {![card::is_sequential $card]} {
        error "checks_point: $cell is not a flip-flop"
    }
    set ports [char::ports $netlist $cell]
    char::same_pins $card $ports $netlist
    set ff [flipflop::pins $card]
    lassign [char::datasheet_point] slew load
    set slew [expr {$slew * 1e-9}]
    set load [expr {$load * 1e-12}]

    variable step
    set decks::trial_step $step
    set liberty [liberty_values [file join $root lib fuvote_$corner.lib] $cell $slew $card]
    set common [dict create cell $cell corner $corner header [file normalize $header] \
                    netlist [file normalize $netlist] ports $ports vdd $vdd ff $ff \
                    powers [card::pins $card power] grounds [card::pins $card ground]]
    set bisections [bisections $ff]
    set results [simulate $common $bisections $liberty $slew $load \
                     [file join $folder checks] [seu::workers]]

    set rows [compare $liberty $bisections $results]
    foreach row $rows {
        puts [format "checks_point: %s: Liberty %.2f ps, cell %.2f ps, error %+.2f ps, allowed %.2f ps" \
                  [join [dict get $row key] { }] [expr {[dict get $row liberty] * 1e12}] \
                  [expr {[dict get $row cell] * 1e12}] [expr {[dict get $row error] * 1e12}] \
                  [expr {[dict get $row allowed] * 1e12}]]
    }
    puts "checks = [llength $rows]"
    puts "bisections = [llength $bisections]"
    puts [format "worst_share = %.4f" [worst $rows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {checks_point::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
