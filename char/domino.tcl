# ============================================================================
# domino.tcl    precharged cells: arcs, input checks and figures
# ============================================================================

namespace eval domino {
    # halvings of a check bracket, and its reach beyond the ramps (s)
    variable halvings 9
    variable reach    0.3e-9
    # CLK high in a setup trial, and before the fall in a hold trial (s)
    variable evaluate 1.0e-9
    # first edge of a check trial at 50 % (s)
    variable ready    0.3e-9
    # longest time step of a trial (s), as in the flip-flop trials
    variable step     20e-12
    # slews of the check tables (ns)
    variable slews    {0.01 0.3294 1.3}
}

# ----------------------------------------------------------------------------
# Pins, arcs and checks
# ----------------------------------------------------------------------------

# Roles of a domino card's pins: clock, dynamic node, data inputs and
# the one output.
proc domino::pins {card} {
    set path [dict get $card path]
    set clock [dict get $card domino clock]
    set outputs [card::pins $card output]
    if {[llength $outputs] != 1} {
        error "char: $path: a domino cell has one output, not [llength $outputs]"
    }
    set data [lsearch -all -inline -exact -not [card::pins $card input] $clock]
    if {![llength $data]} {
        error "char: $path: a domino cell needs data inputs besides $clock"
    }
    return [dict create clock $clock node [dict get $card domino node] data $data \
                output [lindex $outputs 0]]
}

# Arcs of the output, each with its input edges. The clock moves the
# output both ways. A data input only rises while the clock is high, so
# its arc has a rising edge alone.
proc domino::arcs {card} {
    set roles [pins $card]
    set output [dict get $roles output]
    set arcs {}
    foreach arc [arcs::combinational [card::pins $card input] $output \
                     [dict get $card functions $output]] {
        if {[dict get $arc sense] ne "positive_unate"} {
            error "char: [dict get $card path]: [dict get $arc pin] to $output is not\
                   positive unate, which a domino cell cannot be"
        }
        set edges [expr {[dict get $arc pin] eq [dict get $roles clock] ? {rise fall} : {rise}}]
        lappend arcs [dict merge $arc [dict create edges $edges]]
    }
    return $arcs
}

# Checks of each data input: setup of its fall to the clock rising and
# hold of its fall to the clock falling. A case is a vector of the other
# data inputs under which the fall turns the output from 1 to 0.
proc domino::checks {card} {
    set roles [pins $card]
    set clock [dict get $roles clock]
    set output [dict get $roles output]
    set expression [dict get $card functions $output]
    set checks {}
    foreach pin [dict get $roles data] {
        set others [lsearch -all -inline -exact -not [dict get $roles data] $pin]
        set cases {}
        foreach side [card::vectors $others] {
            set high [card::evaluate $expression [dict merge $side [dict create $pin 1 $clock 1]]]
            set low  [card::evaluate $expression [dict merge $side [dict create $pin 0 $clock 1]]]
            if {$high && !$low} {
                lappend cases $side
            }
        }
        if {![llength $cases]} {
            error "char: [dict get $card path]: no fall of $pin turns $output from 1 to 0"
        }
        foreach check {setup hold} type {setup_rising hold_falling} {
            lappend checks [dict create check $check pin $pin related $clock \
                                timing_type $type table fall_constraint cases $cases]
        }
    }
    return $checks
}

# Bracket {failing passing} of a check, in s. The gap is the time from
# the data input's fall to the clock edge for a setup, and from the
# clock edge to the fall for a hold, both at 50 %. A hold trial's input
# must stay high for half the evaluation at least, so that the node has
# discharged before it falls.
proc domino::bracket {check pin_ramp clock_ramp} {
    variable reach
    variable evaluate
    set ramps [expr {($pin_ramp + $clock_ramp) / 2.0}]
    if {$check eq "hold"} {
        return [list [expr {-$evaluate / 2.0}] [expr {$ramps + $reach}]]
    }
    return [list [expr {-$ramps - $reach}] [expr {$ramps + $reach}]]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# PWL of a pin that starts at level and moves at the given 50 % times,
# each with its ramp, in deck expressions.
proc domino::pwl {node level edges} {
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach {center ramp} $edges {
        set level [expr {!$level}]
        lappend points "'$center-$ramp/2'" [expr {$level ? 0 : "{vdd}"}] \
            "'$center+$ramp/2'" [expr {$level ? "{vdd}" : 0}]
    }
    return "v[string tolower $node] $node 0 pwl([join $points { }])"
}

# The bisections of a check at one point of its table, one for each case
# of the other inputs, with the trials in a .control loop as in the
# flip-flop checks: the passing end, the failing end, then halvings.
# Each trial prints
#   trial CASE GAP PASS HIGH FINAL DATA SHOWN
# with the output's greatest value and its value at the end of the run,
# and the data input and the output when the clock falls through half
# the supply.
#
# A setup trial precharges, lets the data input fall, and raises the
# clock gap later: it fails when the output rises to half the supply, a
# stale 1. A hold trial evaluates to 1, lowers the clock, and lets the
# input fall gap later: once the node has discharged nothing the input
# does moves the output, so it fails when the input has crossed half the
# supply before the clock has, while the output still shows 1.
proc domino::check_deck {job} {
    variable evaluate
    variable ready
    variable step
    variable reach
    dict with job {}
    lassign $slews pin_slew clock_slew
    set pin_ramp [format %.9g [expr {$pin_slew / 0.6}]]
    set clock_ramp [format %.9g [expr {$clock_slew / 0.6}]]
    lassign [lmap value $bracket {format %.9g $value}] fail pass
    set clock [dict get $roles clock]
    set output [string tolower [dict get $roles output]]
    set data [string tolower $pin]
    set half [expr {0.5 * $vdd}]
    set resolved [expr {$decks::resolved * $vdd}]
    set reference [expr {$ready + $reach + $pin_ramp + $clock_ramp}]

    set lines [list "* $cell $check of $pin fall against $clock, [llength $cases] cases,\
        slews [format %.4g [expr {$pin_slew * 1e9}]] and [format %.4g [expr {$clock_slew * 1e9}]] ns, $corner"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines ".param gap=$pass"
    lappend lines [decks::instance $cell $ports]
    lappend lines {*}[decks::supplies $powers $grounds]
    if {$check eq "setup"} {
        set falls [expr {$reference + $evaluate + $clock_ramp}]
        lappend lines [pwl $clock 0 [list [format %.9g $reference] $clock_ramp \
                                         [format %.9g $falls] $clock_ramp]]
        lappend lines [pwl $pin 1 [list "[format %.9g $reference]-gap" $pin_ramp]]
        set stop [expr {$falls - $clock_ramp / 2.0}]
        set window [expr {$ready / 2.0}]
    } else {
        set rises [expr {$ready + $clock_ramp}]
        set falls [expr {$rises + $evaluate + $clock_ramp + $pin_ramp}]
        lappend lines [pwl $clock 0 [list [format %.9g $rises] $clock_ramp \
                                         [format %.9g $falls] $clock_ramp]]
        lappend lines [pwl $pin 1 [list "[format %.9g $falls]+gap" $pin_ramp]]
        set stop [expr {$falls + $reach + $pin_ramp + $clock_ramp}]
    }
    set stop [format %.9g $stop]
    set falls [format %.9g $falls]
    dict for {name value} [lindex $cases 0] {
        lappend lines "v[string tolower $name] $name 0 [expr {$value ? "{vdd}" : 0}]"
    }
    lappend lines "cload [dict get $roles output] 0 $load" "" ".control" "set num_threads=1"
    lappend lines "save v($output) v($data) v([string tolower $clock])"

    set trial {}
    lappend trial "alterparam gap = \$gap" "reset"
    lappend trial "tran $step $stop 0 $step"
    lappend trial "let last = length(time) - 1"
    lappend trial "let final = v($output)\[last\]"
    if {$check eq "setup"} {
        lappend trial "meas tran high max v($output) from=[format %.9g $window] to=$stop"
        lappend trial "let datum = 0" "let shown = 0"
        lappend trial "let pass = (high lt $half) and (final lt $resolved)"
    } else {
        lappend trial "let high = 0"
        lappend trial "meas tran datum find v($data) at=$falls"
        lappend trial "meas tran shown find v($output) at=$falls"
        lappend trial "let pass = (datum gt $half) or (shown lt $half)"
    }
    lappend trial "echo \"trial \$case \$gap \$&pass \$&high \$&final \$&datum \$&shown\""

    set index 0
    foreach case $cases {
        lappend lines "set case = $index"
        dict for {name value} $case {
            lappend lines "alter v[string tolower $name] dc = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "set passing = $pass" "set failing = $fail" "set gap = $pass"
        lappend lines {*}$trial
        lappend lines "set upper = 0" "if pass" "  set upper = 1" "end"
        lappend lines "set gap = $fail"
        lappend lines {*}$trial
        lappend lines "let bracketed = (\$upper gt 0.5) and (pass lt 0.5)"
        lappend lines "if bracketed" "  repeat $steps"
        lappend lines "    let middle = (\$passing + \$failing) / 2" "    set gap = \"\$&middle\""
        foreach line $trial {
            lappend lines "    $line"
        }
        lappend lines "    if pass" "      set passing = \"\$gap\"" "    else" \
            "      set failing = \"\$gap\"" "    end" "  end" "end"
        incr index
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Input charge of a data pin falling while the clock is low, when the
# output stands at 0, at every slew. Each slew prints
#   point SLEW QIN I0IN I1IN VEND
proc domino::fall_deck {job} {
    dict with job {}
    set start $decks::start
    set node [string tolower $pin]
    set lines [list "* $cell $pin fall while [dict get $roles clock] is low, $corner"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines ".param slew=[lindex $slews 0]" ".param ramp='slew/0.6'"
    lappend lines [decks::instance $cell $ports]
    lappend lines {*}[decks::supplies $powers $grounds]
    lappend lines "v$node $pin 0 pwl(0 {vdd} $start {vdd} '$start+ramp' 0)"
    dict for {name value} $side {
        lappend lines "v[string tolower $name] $name 0 [expr {$value ? "{vdd}" : 0}]"
    }
    lappend lines "cload [dict get $roles output] 0 $load" "" ".control" "set num_threads=1"
    lappend lines "save v($node) v([string tolower [dict get $roles output]]) i(v$node)"
    lappend lines "foreach slew [join $slews { }]"
    lappend lines "  alterparam slew = \$slew" "  reset"
    lappend lines "  let ramp = \$slew / 0.6"
    lappend lines "  let tstop = $start + ramp + $decks::settle"
    lappend lines "  let tstep = ramp / $decks::ramp_steps"
    lappend lines "  if tstep < $decks::least_step" "    let tstep = $decks::least_step" "  end"
    lappend lines "  tran \$&tstep \$&tstop"
    lappend lines "  let last = length(time) - 1"
    lappend lines "  let interval = time\[1,last\] - time\[0,last-1\]"
    lappend lines "  let current = i(v$node)"
    lappend lines "  let qin = mean(interval * (current\[1,last\] + current\[0,last-1\])) * last / 2"
    lappend lines "  meas tran i0in avg i(v$node) from=[expr {$start * 0.1}] to=[expr {$start * 0.9}]"
    lappend lines "  let tail = tstop - $decks::tail"
    lappend lines "  meas tran i1in avg i(v$node) from=\$&tail to=\$&tstop"
    lappend lines "  let vend = v([string tolower [dict get $roles output]])\[last\]"
    lappend lines "  echo \"point \$slew \$&qin \$&i0in \$&i1in \$&vend \$&tstop\""
    lappend lines "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc domino::jobs {cell card common run} {
    variable halvings
    set roles [pins $card]
    set common [dict merge $common [dict create roles $roles]]
    set inputs [card::pins $card input]
    set light [lindex [char::seconds $char::loads 1e-12] 0]
    set jobs {}

    set folder [file join $run $cell leakage]
    file mkdir $folder
    set job [dict merge $common [dict create inputs $inputs vectors [card::vectors $inputs]]]
    char::write_deck $folder leakage.sp [decks::leakage $job]
    lappend jobs [dict merge $job [dict create folder $folder deck leakage.sp kind leakage]]

    set output [dict get $roles output]
    foreach arc [arcs $card] {
        set pin [dict get $arc pin]
        set index 0
        foreach side [dict get $arc states] {
            foreach edge [dict get $arc edges] {
                set folder [file join $run $cell ${pin}_${output}_${edge}_$index]
                file mkdir $folder
                set job [dict merge $common [dict create \
                    pin $pin output $output sense positive_unate \
                    input_edge $edge output_edge $edge side $side \
                    slews [char::seconds $char::slews 1e-9] loads [char::seconds $char::loads 1e-12]]]
                char::write_deck $folder arc.sp [decks::arc $job]
                lappend jobs [dict merge $job [dict create folder $folder deck arc.sp kind arc]]
            }
            incr index
        }
    }

    # A data input falls only while the clock is low, and the output then
    # stands, so its fall capacitance comes from a deck of its own.
    foreach pin [dict get $roles data] {
        set side [dict create]
        foreach other $inputs {
            if {$other ne $pin} {
                dict set side $other 0
            }
        }
        set folder [file join $run $cell ${pin}_fall]
        file mkdir $folder
        set job [dict merge $common [dict create pin $pin side $side load $light \
                     slews [char::seconds $char::slews 1e-9]]]
        char::write_deck $folder fall.sp [fall_deck $job]
        lappend jobs [dict merge $job [dict create folder $folder deck fall.sp kind fall]]
    }

    set seconds [char::seconds $domino::slews 1e-9]
    foreach check [checks $card] {
        foreach pin_slew $seconds row [lsearch -all $seconds *] {
            foreach clock_slew $seconds column [lsearch -all $seconds *] {
                set name [join [list [dict get $check check] [dict get $check pin] \
                                    $row $column] _]
                set folder [file join $run $cell $name]
                file mkdir $folder
                set job [dict merge $common $check [dict create \
                    slews [list $pin_slew $clock_slew] load $light row $row column $column \
                    bracket [bracket [dict get $check check] [expr {$pin_slew / 0.6}] \
                                 [expr {$clock_slew / 0.6}]] \
                    steps $halvings]]
                char::write_deck $folder check.sp [check_deck $job]
                lappend jobs [dict merge $job [dict create folder $folder deck check.sp \
                                                   kind domino_check]]
            }
        }
    }
    return $jobs
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Largest over the cases of the passing end of each final bracket, in s.
# The trials of each case must try the passing end, the failing end, then
# the middle of what was left.
proc domino::bisection {output job} {
    set folder [dict get $job folder]
    set trials [char::numbered_lines $output trial 7 $job]
    set count [llength [dict get $job cases]]
    set largest ""
    for {set case 0} {$case < $count} {incr case} {
        lassign [dict get $job bracket] failing passing
        set width [expr {abs($passing - $failing)}]
        set number 0
        foreach trial $trials {
            lassign $trial index gap pass
            if {$index != $case} {
                continue
            }
            switch -- $number {
                0       {set wanted $passing}
                1       {set wanted $failing}
                default {set wanted [expr {($passing + $failing) / 2.0}]}
            }
            if {abs($gap - $wanted) > 1e-5 * $width} {
                error "char: $folder: trial [expr {$number + 1}] of case $case is at $gap s,\
                       not at [format %.6g $wanted] s"
            }
            if {$number == 0 && !$pass} {
                error "char: $folder: case $case fails at the passing end\
                       [format %.6g $passing] s of the bracket"
            }
            if {$number == 1 && $pass} {
                error "char: $folder: case $case passes at the failing end\
                       [format %.6g $failing] s of the bracket"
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
        if {$number != [dict get $job steps] + 2} {
            error "char: $folder: case $case has $number trials, not [expr {[dict get $job steps] + 2}]"
        }
        if {$largest eq "" || $passing > $largest} {
            set largest $passing
        }
    }
    return $largest
}

# Input capacitance in pF of a data pin's fall, a grid of one column
# over the slews.
proc domino::fall_capacitance {output job} {
    set vdd [dict get $job vdd]
    set rows [char::numbered_lines $output point 6 $job]
    if {[llength $rows] != [llength $char::slews]} {
        error "char: [dict get $job folder]: [llength $rows] points, not [llength $char::slews]"
    }
    set values {}
    foreach row $rows {
        lassign $row slew qin i0in i1in vend tstop
        if {abs($vend) > $decks::settled * $vdd} {
            error "char: [dict get $job folder]: output ends at $vend V, not at 0"
        }
        set after [expr {$tstop - $decks::start}]
        set charge [expr {$qin - ($i0in * $decks::start + $i1in * $after)}]
        lappend values [expr {$charge / $vdd * 1e12}]
    }
    return [lmap value $values {list $value}]
}

proc domino::figures {cell card jobs outputs} {
    set inputs [card::pins $card input]
    set figures [dict create name $cell card $card inputs $inputs domino [pins $card] \
                     area [char::cell_area $card]]
    set arc_grids [dict create]
    set capacitances [dict create]
    set checks [dict create]
    foreach job $jobs {
        if {[dict get $job cell] ne $cell} {
            continue
        }
        set output [dict get $outputs [dict get $job folder]]
        switch -- [dict get $job kind] {
            leakage {
                dict set figures leakage \
                    [char::leakage_states $output $job [card::vectors $inputs]]
            }
            arc {
                set grids [char::arc_grids $output $job]
                dict lappend arc_grids [list [dict get $job output] [dict get $job pin] \
                    positive_unate [dict get $job output_edge]] $grids
                dict lappend capacitances [list [dict get $job pin] [dict get $job input_edge]] \
                    [dict get $grids capacitance]
            }
            fall {
                dict lappend capacitances [list [dict get $job pin] fall] \
                    [fall_capacitance $output $job]
            }
            domino_check {
                set value [expr {[bisection $output $job] * 1e9}]
                set key [list [dict get $job pin] [dict get $job related] \
                             [dict get $job timing_type] [dict get $job table]]
                set point [list [dict get $job row] [dict get $job column]]
                set checks [flipflop::keep_largest $checks $key $point $value]
            }
        }
    }
    if {![dict exists $figures leakage]} {
        error "char: $cell has no leakage run"
    }
    dict set figures timing [char::slowest_timing $arc_grids]
    dict set figures pins [char::pin_capacitances $cell $inputs $capacitances deck]
    dict set figures checks [check_tables $card $checks]
    return $figures
}

# Check tables in ns, rows over the data pin's slew and columns over the
# clock's, as a dict from {pin related timing_type table}.
proc domino::check_tables {card values} {
    set count [llength $domino::slews]
    set tables [dict create]
    foreach check [checks $card] {
        set key [list [dict get $check pin] [dict get $check related] \
                     [dict get $check timing_type] [dict get $check table]]
        set table {}
        for {set row 0} {$row < $count} {incr row} {
            set line {}
            for {set column 0} {$column < $count} {incr column} {
                if {![dict exists $values $key [list $row $column]]} {
                    error "char: no [dict get $check check] of [dict get $check pin]\
                           at slew point $row $column"
                }
                lappend line [dict get $values $key [list $row $column]]
            }
            lappend table $line
        }
        dict set tables $key $table
    }
    return $tables
}
