# ============================================================================
# flipflop.tcl    flip-flop jobs, bisections and figures
# ============================================================================

namespace eval flipflop {
    # slews of the timing check tables (ns), taken from the delay index.
    # The stated point 0.0966 is one of them, because the checks bend
    # between 0.01 and 0.3294, where the datasheets and Verilog read them.
    variable slews {0.01 0.0966 0.3294 1.3}
    # halvings of a whole bisection bracket, and its reach beyond the ramps (s)
    variable halvings 10
    variable reach    1e-9
    # bracket around the neighbouring point's result: least half width (s),
    # and share of the step already seen along the table line
    variable least_half 0.5e-9
    variable step_share 1.5
    # settle time of a trial over the slowest resolve time of the probe
    variable settle_share 2.0
    # points run again over the whole bracket
    variable notes {}
    # trial fields after GAP and PASS
    variable trial_fields {start start_n end end_n low high low_n high_n settle}
}

# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

# Pins of a flip-flop card in the roles that the decks give them: clock,
# data, clear with the level that asserts it, and the outputs that show
# the state and its inverse.
proc flipflop::pins {card} {
    set path [dict get $card path]
    if {[card::flipflop_group $card preset] ne ""} {
        error "char: $path: a flip-flop with preset is not handled"
    }
    set clocked [card::flipflop_group $card clocked_on]
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clocked -> clock]} {
        error "char: $path: clocked_on '$clocked' is not one pin, and only a rising edge is handled"
    }
    set next [card::flipflop_group $card next_state]
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $next -> data]} {
        error "char: $path: next_state '$next' is not one pin"
    }
    set clear_text [card::flipflop_group $card clear]
    if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clear_text -> clear]} {
        set active 0
    } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clear_text -> clear]} {
        set active 1
    } else {
        error "char: $path: clear '$clear_text' is not one pin or its inverse"
    }
    set inputs [card::pins $card input]
    if {[lsort $inputs] ne [lsort -unique [list $clock $data $clear]]
        || [llength $inputs] != 3} {
        error "char: $path: inputs [join $inputs { }] are not exactly a clock,\
               a data and a clear pin"
    }

    lassign [card::states $card] state state_n
    set found [dict create]
    dict for {output expression} [dict get $card functions] {
        set expression [string trim $expression]
        if {$expression eq $state} {
            dict set found output $output
        } elseif {$expression eq $state_n} {
            dict set found output_n $output
        } else {
            error "char: $path: output $output is '$expression', not $state or $state_n"
        }
    }
    foreach {key name} [list output $state output_n $state_n] {
        if {![dict exists $found $key]} {
            error "char: $path: no output shows $name"
        }
    }
    if {[llength [card::pins $card output]] != 2} {
        error "char: $path: outputs [join [card::pins $card output] { }] are not the two states"
    }
    return [dict merge [dict create clock $clock data $data clear $clear \
                            clear_active $active] $found]
}

# ----------------------------------------------------------------------------
# Timing checks
# ----------------------------------------------------------------------------

# Timing checks of a flip-flop, one dict each: check, pin, related pin,
# Liberty timing_type and table, and the cases whose largest value the
# table keeps. A case is {stored before shown}: the value stored, the
# input levels before the two events, and the value the flip-flop must
# show afterwards. A setup or hold case starts from the value opposite to
# the one it must show, so that a pass moves both outputs.
proc flipflop::checks {ff} {
    dict with ff {}
    set released [expr {!$clear_active}]
    set release_edge [expr {$released ? "rise" : "fall"}]
    set checks {}

    foreach check {setup hold} {
        foreach edge {rise fall} {
            set new [expr {$edge eq "rise"}]
            set before [dict create $clock 0 $data [expr {!$new}] $clear $released]
            set shown [expr {$check eq "setup" ? $new : !$new}]
            lappend checks [dict create check $check pin $data related $clock \
                                timing_type ${check}_rising table ${edge}_constraint \
                                edge $edge cases [list [list [expr {!$shown}] $before $shown]]]
        }
    }

    set before [dict create $clock 0 $data 1 $clear $clear_active]
    foreach check {recovery removal} shown {1 0} {
        lappend checks [dict create check $check pin $clear related $clock \
                            timing_type ${check}_rising table ${release_edge}_constraint \
                            edge $release_edge cases [list [list 0 $before $shown]]]
    }

    foreach level {1 0} table {rise_constraint fall_constraint} {
        set cases {}
        foreach new {0 1} {
            set before [dict create $clock [expr {!$level}] $data $new $clear $released]
            lappend cases [list [expr {!$new}] $before $new]
        }
        lappend checks [dict create check width pin $clock related $clock \
                            timing_type min_pulse_width table $table \
                            edge [expr {$level ? "high" : "low"}] cases $cases]
    }

    set cases {}
    foreach side [card::vectors [list $clock $data]] {
        lappend cases [list 1 [dict merge $side [dict create $clear $released]] 0]
    }
    lappend checks [dict create check width pin $clear related $clear \
                        timing_type min_pulse_width \
                        table [expr {$clear_active ? "rise_constraint" : "fall_constraint"}] \
                        edge [expr {$clear_active ? "high" : "low"}] cases $cases]
    return $checks
}

# Bracket {failing passing} of a bisection, in s, from the ramps of the
# constrained and related pins. On the extracted fuv_dfrbp_1 no check
# lay more than 0.24 ns beyond the ramps at ss.
proc flipflop::bracket {check pin_ramp related_ramp} {
    variable reach
    if {$check eq "width"} {
        return [list 0.0 [expr {$pin_ramp + $reach}]]
    }
    set ramps [expr {($pin_ramp + $related_ramp) / 2.0}]
    return [list [expr {-$ramps - $reach}] [expr {$ramps + $reach}]]
}

# A narrower bracket {failing passing halvings} around center, the result
# of the neighbouring point. Its ends lie on the grid that the halvings of
# the whole bracket reach, and its width is that grid step times a power
# of 2, so that the bisection visits points of the whole bracket's grid
# and ends at the same resolution. The half width is the larger of
# least_half and step_share times step, the last change seen along the
# line. The whole bracket is returned when no narrower one saves a
# halving.
proc flipflop::narrow {whole center step} {
    variable halvings
    variable least_half
    variable step_share
    lassign $whole failing passing
    if {!($passing > $failing)} {
        error "char: bracket $failing to $passing s does not rise to its passing end"
    }
    set grid [expr {($passing - $failing) / double(1 << $halvings)}]
    set half [expr {max($least_half, $step_share * abs($step))}]

    # grid positions counted from the failing end
    set first [expr {int(floor(($center - $half - $failing) / $grid + 1e-9))}]
    set last  [expr {int(ceil(($center + $half - $failing) / $grid - 1e-9))}]
    set count 0
    while {(1 << $count) < $last - $first} {
        incr count
    }
    if {$count >= $halvings} {
        return [list $failing $passing $halvings]
    }
    set size [expr {1 << $count}]
    set first [expr {max(0, min($first, (1 << $halvings) - $size))}]
    return [list [expr {$failing + $first * $grid}] \
                [expr {$failing + ($first + $size) * $grid}] $count]
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc flipflop::jobs {cell card common run} {
    variable slews
    variable halvings
    set ff [pins $card]
    set common [dict merge $common [dict create ff $ff]]
    set inputs [card::pins $card input]
    set light [lindex [char::seconds $char::loads 1e-12] 0]
    dict with ff {}
    set released [expr {!$clear_active}]
    set jobs {}

    set states {}
    foreach vector [card::vectors $inputs] {
        foreach stored {0 1} {
            if {[dict get $vector $clear] == $clear_active && $stored} {
                continue
            }
            set bits "[join [dict values $vector] {}]$stored[expr {!$stored}]"
            lappend states [list $bits $stored $vector]
        }
    }
    lappend jobs [job $run $cell leakage leakage.sp ff_leakage decks::flipflop_leakage \
                      [dict merge $common [dict create states $states load $light]]]

    set grid [dict create slews [char::seconds $char::slews 1e-9] \
                  loads [char::seconds $char::loads 1e-12]]
    foreach after {1 0} {
        set before [dict create $clock 0 $data $after $clear $released]
        lappend jobs [job $run $cell ${clock}_$after event.sp event decks::event \
                          [dict merge $common $grid [dict create pin $clock event clock \
                               stored [expr {!$after}] after $after before $before]]]
    }
    foreach side [card::vectors [list $clock $data]] {
        set before [dict merge $side [dict create $clear $released]]
        set name ${clear}_[join [dict values $side] {}]
        lappend jobs [job $run $cell $name event.sp event decks::event \
                          [dict merge $common $grid [dict create pin $clear event clear \
                               stored 1 after 0 before $before side $side]]]
    }

    foreach {pin edge} [quiet_edges $ff] {
        set states [quiet_states $ff $pin $edge]
        lappend jobs [job $run $cell ${pin}_$edge quiet.sp quiet decks::quiet \
                          [dict merge $common [dict create pin $pin edge $edge states $states \
                               slews [dict get $grid slews] load $light]]]
    }

    # The timing checks wait for the settle probe, whose result sets the
    # length of every trial.
    lappend jobs [job $run $cell settle probe.sp probe decks::probe \
                      [dict merge $common [dict create events [probe_events $ff] \
                           slews [char::seconds $slews 1e-9] load $light \
                           run $run then flipflop::start_checks]]]
    return $jobs
}

# Events of the settle probe, each {pin stored before after}: the clock
# capturing 1 and 0, and the clear pin asserted on a stored 1.
proc flipflop::probe_events {ff} {
    dict with ff {}
    set released [expr {!$clear_active}]
    set events {}
    foreach after {1 0} {
        lappend events [list $clock [expr {!$after}] \
                            [dict create $clock 0 $data $after $clear $released] $after]
    }
    lappend events [list $clear 1 [dict create $clock 0 $data 1 $clear $released] 0]
    return $events
}

# Settle time of a trial, in s, from the output of the settle probe.
proc flipflop::settle_time {output job} {
    variable settle_share
    set count [expr {[llength [dict get $job events]] * [llength [dict get $job slews]]}]
    set rows [char::numbered_lines $output resolve 4 $job]
    if {[llength $rows] != $count} {
        error "char: [dict get $job folder]: [llength $rows] resolve lines, not $count"
    }
    set slowest ""
    foreach row $rows {
        foreach value [lrange $row 2 3] {
            if {$slowest eq "" || $value > $slowest} {
                set slowest $value
            }
        }
    }
    if {$slowest <= 0} {
        error "char: [dict get $job folder]: outputs resolve $slowest s after the ramp ends"
    }
    return [expr {$settle_share * $slowest}]
}

# Follow-up of the settle probe: the first point of every check table.
proc flipflop::start_checks {probe output} {
    set settle [settle_time $output $probe]
    set common [dict remove $probe events slews then folder deck kind]
    set jobs {}
    foreach check [checks [dict get $probe ff]] {
        set index 0
        foreach case [dict get $check cases] {
            lassign $case stored before shown
            set line [dict merge $common [dict remove $check cases] [dict create \
                          stored $stored before $before \
                          expected [decks::levels [dict get $probe ff] $shown] \
                          index $index settle $settle]]
            lappend jobs [check_job $line 0 0 {}]
            incr index
        }
    }
    return $jobs
}

# Deck of one table point of a check case. A width table has one row,
# over the slew of its pin. The first point of a table takes the whole
# bracket. Every other point follows a neighbour, whose results along its
# table line are in values, and takes a narrower bracket around the last
# of them.
proc flipflop::check_job {line row column values {whole 0}} {
    variable slews
    variable halvings
    set seconds [char::seconds $slews 1e-9]
    set width [expr {[dict get $line check] eq "width"}]
    set related_slew [lindex $seconds $column]
    set pin_slew [expr {$width ? $related_slew : [lindex $seconds $row]}]
    set bracket [bracket [dict get $line check] \
                     [expr {$pin_slew / 0.6}] [expr {$related_slew / 0.6}]]
    set steps $halvings
    if {[llength $values] > 0 && !$whole} {
        set step 0.0
        if {[llength $values] > 1} {
            set step [expr {[lindex $values end] - [lindex $values end-1]}]
        }
        lassign [narrow $bracket [lindex $values end] $step] failing passing steps
        set bracket [list $failing $passing]
    }
    set name [join [list [dict get $line check] [dict get $line pin] [dict get $line edge] \
                        [dict get $line index] $row $column] _]
    if {$whole && [llength $values] > 0} {
        append name _whole
    }
    return [job [dict get $line run] [dict get $line cell] $name check.sp check decks::check \
                [dict merge $line [dict create slews [list $pin_slew $related_slew] \
                     bracket $bracket steps $steps row $row column $column \
                     values $values whole $whole then flipflop::next_points]]]
}

# Follow-up of a check deck: the points that take it as their neighbour,
# or the same point over the whole bracket when a narrower one did not
# bracket the result.
proc flipflop::next_points {job output} {
    variable slews
    lassign [outcome $output $job] kind value
    set line [dict remove $job slews bracket steps row column values whole then \
                  folder deck kind]
    set row [dict get $job row]
    set column [dict get $job column]
    set values [dict get $job values]
    if {$kind eq "rerun"} {
        variable notes
        lappend notes "[regsub {^char: } $value {}]; rerun over the whole bracket"
        return [list [check_job $line $row $column $values 1]]
    }

    set jobs {}
    set rows [expr {[dict get $job check] eq "width" ? 1 : [llength $slews]}]
    if {$column + 1 < [llength $slews]} {
        set along [expr {$column == 0 ? [list $value] : [concat $values [list $value]]}]
        lappend jobs [check_job $line $row [expr {$column + 1}] $along]
    }
    if {$column == 0 && $row + 1 < $rows} {
        lappend jobs [check_job $line [expr {$row + 1}] 0 [concat $values [list $value]]]
    }
    return $jobs
}

# Result of a check deck: {value SECONDS}, or {rerun REASON} when a
# narrower bracket's ends did not bracket the result.
proc flipflop::outcome {output job} {
    set status [catch {bisection $output $job} value options]
    if {!$status} {
        return [list value $value]
    }
    set narrowed [expr {[llength [dict get $job values]] > 0 && ![dict get $job whole]}]
    if {$narrowed && [dict get $options -errorcode] eq {CHAR UNBRACKETED}} {
        return [list rerun $value]
    }
    return -options $options $value
}

# Write one deck in a folder of its own and return its job.
proc flipflop::job {run cell name deck kind writer job} {
    set folder [file join $run $cell $name]
    file mkdir $folder
    char::write_deck $folder $deck [$writer $job]
    return [dict merge $job [dict create folder $folder deck $deck kind $kind]]
}

# Input edges that move no output: the clock falling, the data either
# way, and the clear pin released.
proc flipflop::quiet_edges {ff} {
    dict with ff {}
    return [list $clock fall $data rise $data fall $clear [expr {$clear_active ? "fall" : "rise"}]]
}

# States {stored before} from which an edge of the pin moves no output.
proc flipflop::quiet_states {ff pin edge} {
    dict with ff {}
    set others [lsearch -all -inline -exact -not [list $clock $data $clear] $pin]
    set states {}
    foreach side [card::vectors $others] {
        set before [dict merge $side [dict create $pin [expr {$edge eq "fall"}]]]
        set before [dict merge [dict create $clock 0 $data 0 $clear 0] $before]
        foreach stored {0 1} {
            if {[dict get $before $clear] == $clear_active && $stored} {
                continue
            }
            lappend states [list $stored $before]
        }
    }
    return $states
}

# ----------------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------------


# Reasons why a trial's outputs do not show the value expected, none
# when they do. Each output must end within the resolved share of its
# rail, and one that should stand must never reach half the supply. The
# second element is 1 when a figure lies within a part in 1e5 of the
# supply from its limit, where the six digits that ngspice prints leave
# the verdict open.
proc flipflop::judge {job figures} {
    set vdd [dict get $job vdd]
    set levels [decks::levels [dict get $job ff] [dict get $job stored]]
    set reasons {}
    set close 0
    foreach output [dict keys $levels] suffix {"" _n} {
        set level [dict get $job expected $output]
        set end [dict get $figures end$suffix]
        set limits [list end $end [expr {$level ? (1 - $decks::resolved) * $vdd
                                          : $decks::resolved * $vdd}]]
        if {[dict get $levels $output] == $level} {
            lappend limits [expr {$level ? "low" : "high"}] \
                [dict get $figures [expr {$level ? "low" : "high"}]$suffix] [expr {0.5 * $vdd}]
        }
        foreach {key value limit} $limits {
            if {abs($value - $limit) < 1e-5 * $vdd} {
                set close 1
            }
            if {$level ? $value <= $limit : $value >= $limit} {
                if {$key eq "end"} {
                    lappend reasons "$output ends at $value V"
                } else {
                    lappend reasons "$output, which should stay at $level, reaches $value V"
                }
            }
        }
    }
    return [list $reasons $close]
}

# Passing end of the final bracket of a bisection deck, in s. The trials
# must try the passing end of the bracket, then the failing end, and then
# the middle of what each trial before left.
proc flipflop::bisection {output job} {
    variable trial_fields
    set folder [dict get $job folder]
    set steps [dict get $job steps]
    set trials [char::numbered_lines $output trial [expr {2 + [llength $trial_fields]}] $job]
    lassign [dict get $job bracket] failing passing
    set width [expr {abs($passing - $failing)}]

    set number 0
    foreach trial $trials {
        lassign $trial gap pass
        set figures [dict create]
        foreach key $trial_fields value [lrange $trial 2 end] {
            dict set figures $key $value
        }
        set levels [decks::levels [dict get $job ff] [dict get $job stored]]
        foreach name [dict keys $levels] key {start start_n} {
            set value [dict get $figures $key]
            if {abs($value - [dict get $levels $name] * [dict get $job vdd])
                > $decks::settled * [dict get $job vdd]} {
                error "char: $folder: trial at $gap s starts with $name at $value V, not settled"
            }
        }
        lassign [judge $job $figures] reasons close
        if {$pass != ([llength $reasons] == 0) && !$close} {
            error "char: $folder: trial at $gap s is marked $pass, but\
                   [expr {$pass ? [join $reasons {, }] : "its outputs pass"}]"
        }
        switch -- $number {
            0 {
                set wanted $passing
            }
            1 {
                set wanted $failing
            }
            default {
                set wanted [expr {($passing + $failing) / 2.0}]
            }
        }
        if {abs($gap - $wanted) > 1e-5 * $width} {
            error "char: $folder: trial [expr {$number + 1}] is at $gap s, not at\
                   [format %.6g $wanted] s"
        }
        if {$number == 0 && !$pass} {
            return -code error -errorcode {CHAR UNBRACKETED} \
                "char: $folder: the passing end [format %.6g $passing] s of the bracket\
                 fails: [join $reasons {, }]"
        }
        if {$number == 1 && $pass} {
            return -code error -errorcode {CHAR UNBRACKETED} \
                "char: $folder: the failing end [format %.6g $failing] s of the bracket passes"
        }
        if {$number >= 2} {
            if {$pass} {
                set passing $gap
            } else {
                set failing $gap
            }
        }
        incr number
    }
    if {$number != $steps + 2} {
        error "char: $folder: $number trials, not [expr {$steps + 2}]"
    }
    return $passing
}

# Grids of one event deck: for each output its delay and transition in ns
# and internal energy in pJ, and the input capacitance in pF, each a list
# of rows over slew and load. The energy of the event, less leakage and
# less the load's half C V^2 at both outputs, is split evenly between the
# two outputs, because one edge moves both.
proc flipflop::event_grids {output job} {
    set folder [dict get $job folder]
    set vdd [dict get $job vdd]
    set points [char::numbered_lines $output point 18 $job]
    set expected [expr {[llength $char::slews] * [llength $char::loads]}]
    if {[llength $points] != $expected} {
        error "char: $folder: [llength $points] points, not $expected"
    }
    set outputs [list [dict get $job ff output] [dict get $job ff output_n]]
    set starts [decks::levels [dict get $job ff] [dict get $job stored]]
    set ends [decks::levels [dict get $job ff] [dict get $job after]]
    set rising [expr {![dict get $job before [dict get $job pin]]}]

    set keys {}
    foreach name $outputs {
        lappend keys $name,delay $name,transition $name,energy
    }
    lappend keys capacitance
    set grids [dict create]
    foreach key $keys {
        dict set grids $key {}
    }
    set n 0
    foreach slew $char::slews {
        set rows [dict create]
        foreach load $char::loads {
            lassign [lindex $points $n] point_slew point_load delay transition \
                delay_n transition_n qvdd qvss qin i1vdd i1vss i1in \
                vstart vstart_n vend vend_n start tstop
            incr n
            if {abs($point_slew - $slew * 1e-9) > 1e-6 * $slew * 1e-9
                || abs($point_load - $load * 1e-12) > 1e-6 * $load * 1e-12} {
                error "char: $folder: point $n is not slew $slew ns, load $load pF"
            }
            foreach name $outputs value [list $vstart $vstart_n] {
                set target [expr {[dict get $starts $name] ? $vdd : 0.0}]
                if {abs($value - $target) > $decks::settled * $vdd} {
                    error "char: $folder: $name starts at $value V, not settled,\
                           at slew $slew ns and load $load pF"
                }
            }
            set after [expr {$tstop - $start}]
            set supplied [expr {$vdd * (-$qvdd + $qvss) / 2.0}]
            set leakage  [expr {$vdd * (-$i1vdd + $i1vss) / 2.0 * $after}]
            set energy [expr {($supplied - $leakage - $load * 1e-12 * $vdd * $vdd) / 2.0}]
            set charge [expr {$qin - $i1in * $after}]
            if {$rising} {
                set charge [expr {-$charge}]
            }
            foreach name $outputs value [list $vend $vend_n] time [list $delay $delay_n] \
                slope [list $transition $transition_n] {
                set target [expr {[dict get $ends $name] ? $vdd : 0.0}]
                if {abs($value - $target) > $decks::settled * $vdd} {
                    error "char: $folder: $name ends at $value V, not settled,\
                           at slew $slew ns and load $load pF"
                }
                if {$time <= 0 || $slope <= 0} {
                    error "char: $folder: $name delay $time or transition $slope\
                           is not positive at slew $slew ns and load $load pF"
                }
                dict lappend rows $name,delay [expr {$time * 1e9}]
                dict lappend rows $name,transition [expr {$slope * 1e9}]
                dict lappend rows $name,energy [expr {$energy * 1e12}]
            }
            dict lappend rows capacitance [expr {$charge / $vdd * 1e12}]
        }
        foreach key $keys {
            dict lappend grids $key [dict get $rows $key]
        }
    }
    set result [dict create capacitance [dict get $grids capacitance]]
    foreach name $outputs {
        foreach key {delay transition energy} {
            dict set result $name $key [dict get $grids $name,$key]
        }
    }
    return $result
}

# Input capacitance in pF of a quiet deck: one grid for each state, a
# row for each slew with one column.
proc flipflop::quiet_grids {output job} {
    set folder [dict get $job folder]
    set vdd [dict get $job vdd]
    set states [dict get $job states]
    set rows [char::numbered_lines $output quiet 7 $job]
    set expected [expr {[llength $char::slews] * [llength $states]}]
    if {[llength $rows] != $expected} {
        error "char: $folder: [llength $rows] quiet lines, not $expected"
    }
    set grids [lrepeat [llength $states] {}]
    set n 0
    foreach slew $char::slews {
        foreach state $states index [lsearch -all $states *] {
            lassign [lindex $rows $n] number point_slew qin i1in vend vend_n tstop
            incr n
            if {$number != $index || abs($point_slew - $slew * 1e-9) > 1e-6 * $slew * 1e-9} {
                error "char: $folder: line $n is not state $index at slew $slew ns"
            }
            set levels [decks::levels [dict get $job ff] [lindex $state 0]]
            foreach value [list $vend $vend_n] level [dict values $levels] {
                if {abs($value - $level * $vdd) > $decks::settled * $vdd} {
                    error "char: $folder: state $index ends with an output at $value V,\
                           not $level, at slew $slew ns"
                }
            }
            set charge [expr {$qin - $i1in * ($tstop - $decks::ready)}]
            if {[dict get $job edge] eq "rise"} {
                set charge [expr {-$charge}]
            }
            lset grids $index [concat [lindex $grids $index] \
                                   [list [list [expr {$charge / $vdd * 1e12}]]]]
        }
    }
    return $grids
}

# Leakage power in pW of each state, keyed by its bits.
proc flipflop::leakage_states {output job} {
    set folder [dict get $job folder]
    set vdd [dict get $job vdd]
    set result [dict create]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*state\s+([01]+)\s+(.*)$} $line -> bits rest]} {
            if {[llength $rest] != 3} {
                error "char: $folder: unparsed line '[string trim $line]'"
            }
            foreach value $rest {
                if {![regexp $char::number $value]} {
                    error "char: $folder: unparsed line '[string trim $line]'"
                }
            }
            dict set found $bits $rest
        }
    }
    foreach state [dict get $job states] {
        lassign $state bits stored
        if {![dict exists $found $bits]} {
            error "char: $folder: no leakage of state $bits"
        }
        lassign [dict get $found $bits] power vend vend_n
        foreach value [list $vend $vend_n] level [list $stored [expr {!$stored}]] {
            if {abs($value - $level * $vdd) > $decks::settled * $vdd} {
                error "char: $folder: state $bits does not hold its stored value,\
                       an output ends at $value V"
            }
        }
        dict set result $bits [expr {$power * 1e12}]
    }
    if {[dict size $found] != [dict size $result]} {
        error "char: $folder: [dict size $found] leakage states, not [dict size $result]"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc flipflop::figures {cell card jobs outputs} {
    set ff [pins $card]
    set inputs [card::pins $card input]
    set figures [dict create name $cell card $card inputs $inputs ff $ff \
                     area [char::cell_area $card]]
    set clock_grids [dict create]
    set clear_grids [dict create]
    set capacitances [dict create]
    set values [dict create]
    foreach job $jobs {
        if {[dict get $job cell] ne $cell} {
            continue
        }
        set output [dict get $outputs [dict get $job folder]]
        switch -- [dict get $job kind] {
            ff_leakage {
                dict set figures leakage [leakage_states $output $job]
            }
            event {
                set grids [event_grids $output $job]
                set pin [dict get $job pin]
                set edge [expr {[dict get $job before $pin] ? "fall" : "rise"}]
                dict lappend capacitances [list $pin $edge] [dict get $grids capacitance]
                dict unset grids capacitance
                if {[dict get $job event] eq "clock"} {
                    dict set clock_grids [dict get $job after] $grids
                } else {
                    dict for {name grid} $grids {
                        dict lappend clear_grids $name $grid
                    }
                }
            }
            quiet {
                dict lappend capacitances [list [dict get $job pin] [dict get $job edge]] \
                    {*}[quiet_grids $output $job]
            }
            check {
                lassign [outcome $output $job] kind value
                if {$kind eq "rerun"} {
                    continue
                }
                set key [list [dict get $job pin] [dict get $job related] \
                             [dict get $job timing_type] [dict get $job table]]
                set point [list [dict get $job row] [dict get $job column]]
                set values [keep_largest $values $key $point [expr {$value * 1e9}]]
            }
        }
    }
    if {![dict exists $figures leakage]} {
        error "char: $cell has no leakage run"
    }
    foreach after {0 1} {
        if {![dict exists $clock_grids $after]} {
            error "char: $cell has no run of the clock taking $after"
        }
    }
    if {[dict size $clear_grids] == 0} {
        error "char: $cell has no run of the clear pin"
    }

    # Timing of each output: the clock arc from the runs taking 1 and 0,
    # the clear arc from the slowest side state.
    set timing [dict create]
    foreach name [list [dict get $ff output] [dict get $ff output_n]] {
        set rise_after [expr {$name eq [dict get $ff output]}]
        dict set timing $name clock rise [dict get $clock_grids $rise_after $name]
        dict set timing $name clock fall [dict get $clock_grids [expr {!$rise_after}] $name]
        set edge [expr {$name eq [dict get $ff output] ? "fall" : "rise"}]
        dict set timing $name clear $edge [arcs::slowest [dict get $clear_grids $name]]
    }
    dict set figures timing $timing

    dict set figures pins [char::pin_capacitances $cell $inputs $capacitances run]
    dict set figures checks [check_tables $ff $values]
    return $figures
}

# A check table keeps, at each point, the largest value over its cases.
proc flipflop::keep_largest {values key point value} {
    if {![dict exists $values $key $point] || $value > [dict get $values $key $point]} {
        dict set values $key $point $value
    }
    return $values
}

# Tables of the timing checks in ns: a dict from {pin related
# timing_type table} to rows over the constrained pin's slew and columns
# over the related pin's, one row for a width.
proc flipflop::check_tables {ff values} {
    variable slews
    set tables [dict create]
    foreach check [checks $ff] {
        set key [list [dict get $check pin] [dict get $check related] \
                     [dict get $check timing_type] [dict get $check table]]
        set rows [expr {[dict get $check check] eq "width" ? 1 : [llength $slews]}]
        set table {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            for {set column 0} {$column < [llength $slews]} {incr column} {
                if {![dict exists $values $key [list $row $column]]} {
                    error "char: no [dict get $check check] of [dict get $check pin]\
                           [dict get $check edge] at slew point $row $column"
                }
                lappend line [dict get $values $key [list $row $column]]
            }
            lappend table $line
        }
        dict set tables $key $table
    }
    return $tables
}
