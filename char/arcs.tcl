# ============================================================================
# arcs.tcl    logic evaluation, timing arcs and slowest side states
# ============================================================================

namespace eval arcs {}

# ----------------------------------------------------------------------------
# Function evaluation
# ----------------------------------------------------------------------------

# Evaluate a card function (! & | ^ and parentheses) under an assignment
# of 0 and 1 to pin names, in Liberty's operator order.
proc arcs::evaluate {expression assignment} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $expression]
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $assignment $token]} {
                error "arcs: expression '$expression' names $token, which has no value"
            }
        } elseif {$token ni {! & | ^ ( )}} {
            error "arcs: expression '$expression' holds '$token'"
        }
    }
    if {[catch {card::parenthesize $expression}]} {
        error "arcs: expression '$expression' does not parse"
    }
    return [liberty::evaluate $expression $assignment]
}

# ----------------------------------------------------------------------------
# Arcs of a combinational output
# ----------------------------------------------------------------------------

# Arcs from each input to the output: a list of dicts with pin, output,
# sense (positive_unate or negative_unate) and states, the side-input
# vectors under which the pin alone switches the output.
proc arcs::combinational {inputs output expression} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set states {}
        set senses {}
        foreach side [card::vectors $others] {
            set low  [evaluate $expression [dict merge $side [dict create $pin 0]]]
            set high [evaluate $expression [dict merge $side [dict create $pin 1]]]
            if {$low != $high} {
                lappend states $side
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        if {[llength $states] == 0} {
            continue
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] != 1} {
            error "arcs: $pin to $output is not unate, which the characteriser does not handle"
        }
        lappend arcs [dict create pin $pin output $output sense [lindex $senses 0] \
                          states $states]
    }
    return $arcs
}

# Output edge for an input edge through an arc of the given sense.
proc arcs::output_edge {sense input_edge} {
    if {$sense eq "positive_unate"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

# Merge the grids of several side states of one arc and edge. Each grid
# is a dict with delay, transition and energy, each a list of rows. At
# every point the state with the largest delay is kept, with its
# transition and energy, because that is the state a timing check must
# assume.
proc arcs::slowest {grids} {
    if {[llength $grids] == 0} {
        error "arcs: no side state to choose from"
    }
    set first [lindex $grids 0]
    set rows    [llength [dict get $first delay]]
    set columns [llength [lindex [dict get $first delay] 0]]
    foreach grid $grids {
        foreach key {delay transition energy} {
            set table [dict get $grid $key]
            if {[llength $table] != $rows} {
                error "arcs: side-state grids differ in size"
            }
            foreach row $table {
                if {[llength $row] != $columns} {
                    error "arcs: side-state grids differ in size"
                }
            }
        }
    }

    set merged [dict create delay {} transition {} energy {} state {}]
    for {set i 0} {$i < $rows} {incr i} {
        set delay_row {}
        set transition_row {}
        set energy_row {}
        set state_row {}
        for {set j 0} {$j < $columns} {incr j} {
            set best 0
            for {set k 1} {$k < [llength $grids]} {incr k} {
                set candidate [lindex [dict get [lindex $grids $k] delay] $i $j]
                set current   [lindex [dict get [lindex $grids $best] delay] $i $j]
                if {$candidate > $current} {
                    set best $k
                }
            }
            set grid [lindex $grids $best]
            lappend delay_row      [lindex [dict get $grid delay] $i $j]
            lappend transition_row [lindex [dict get $grid transition] $i $j]
            lappend energy_row     [lindex [dict get $grid energy] $i $j]
            lappend state_row      $best
        }
        dict lappend merged delay $delay_row
        dict lappend merged transition $transition_row
        dict lappend merged energy $energy_row
        dict lappend merged state $state_row
    }
    return $merged
}
