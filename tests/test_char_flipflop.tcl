# ============================================================================
# test_char_flipflop.tcl    flip-flop checks, bisections, parsers and Liberty
# ============================================================================

source [file join $root char char.tcl]


proc message {script} {
    global scratch
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return [string map [list $scratch SCRATCH] $result]
}

set card_text {cell fuv_test_ff "test flip-flop"
sites 10
pin Q output
pin Q_N output
pin CLK input
pin D input
pin RESET_B input
pin VDD power
pin VSS ground
flipflop IQ IQN clocked_on "CLK" next_state "D" clear "!RESET_B"
function Q "IQ"
function Q_N "IQN"
}

proc card_with {changes} {
    global card_text
    return [card::read [write_file ff.card.tcl [string map $changes $card_text]]]
}

set card [card_with {}]
set ff [flipflop::pins $card]

# ----------------------------------------------------------------------------
# Storage roles
# ----------------------------------------------------------------------------

test pins_roles {set ff} {clock CLK data D clear RESET_B clear_active 0 output Q output_n Q_N}
test pins_active_high_clear {
    dict get [flipflop::pins [card_with {{"!RESET_B"} {"RESET_B"}}]] clear_active
} 1
test pins_falling_clock {
    message {flipflop::pins [card_with {{clocked_on "CLK"} {clocked_on "!CLK"}}]}
} "char: SCRATCH/ff.card.tcl: clocked_on '!CLK' is not one pin, and only a rising edge is handled"
test pins_preset {
    message {flipflop::pins [card_with {{clear "!RESET_B"} {preset "!RESET_B"}}]}
} "char: SCRATCH/ff.card.tcl: a flip-flop with preset is not handled"
test pins_no_clear {
    message {flipflop::pins [card_with {{clear "!RESET_B"} {}}]}
} "char: SCRATCH/ff.card.tcl: clear '' is not one pin or its inverse"
test pins_extra_input {
    message {flipflop::pins [card_with {{pin D input} "pin D input\npin E input"}]}
} "char: SCRATCH/ff.card.tcl: inputs CLK D E RESET_B are not exactly a clock, a data and a clear pin"
test pins_output_not_state {
    message {flipflop::pins [card_with {{function Q_N "IQN"} {function Q_N "IQN&D"}}]}
} "char: SCRATCH/ff.card.tcl: output Q_N is 'IQN&D', not IQ or IQN"

# ----------------------------------------------------------------------------
# Timing checks and quiet edges
# ----------------------------------------------------------------------------

test checks_list {
    lmap check [flipflop::checks $ff] {
        list [dict get $check check] [dict get $check pin] [dict get $check related] \
            [dict get $check timing_type] [dict get $check table] [llength [dict get $check cases]]
    }
} {{setup D CLK setup_rising rise_constraint 1} {setup D CLK setup_rising fall_constraint 1}\
   {hold D CLK hold_rising rise_constraint 1} {hold D CLK hold_rising fall_constraint 1}\
   {recovery RESET_B CLK recovery_rising rise_constraint 1}\
   {removal RESET_B CLK removal_rising rise_constraint 1}\
   {width CLK CLK min_pulse_width rise_constraint 2} {width CLK CLK min_pulse_width fall_constraint 2}\
   {width RESET_B RESET_B min_pulse_width fall_constraint 4}}

# Setup of a rising D starts from 0 and must show 1; hold of a rising D
# must keep the old 0, so it starts from 1.
test checks_setup_case {lindex [dict get [lindex [flipflop::checks $ff] 0] cases] 0} \
    {0 {CLK 0 D 0 RESET_B 1} 1}
test checks_hold_case {lindex [dict get [lindex [flipflop::checks $ff] 2] cases] 0} \
    {1 {CLK 0 D 0 RESET_B 1} 0}
test checks_removal_case {lindex [dict get [lindex [flipflop::checks $ff] 5] cases] 0} \
    {0 {CLK 0 D 1 RESET_B 0} 0}
test quiet_edges {flipflop::quiet_edges $ff} {CLK fall D rise D fall RESET_B rise}
test quiet_state_counts {
    lmap {pin edge} [flipflop::quiet_edges $ff] {llength [flipflop::quiet_states $ff $pin $edge]}
} {6 6 6 4}

# Brackets reach 1 ns beyond half the two ramps, widths from zero.
test bracket_setup {lmap value [flipflop::bracket setup 1e-10 3e-10] {format %.6g $value}} \
    {-1.2e-09 1.2e-09}
test bracket_width {lmap value [flipflop::bracket width 1e-10 1e-10] {format %.6g $value}} {0 1.1e-09}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

set quick_ramp [expr {$decks::quick / 0.6}]
test arrange_stored_one {
    decks::arrange $ff 1 {CLK 0 D 0 RESET_B 1}
} [list RESET_B [list 0 [list [list $decks::release $quick_ramp]]] \
       CLK [list 0 [list [list $decks::capture $quick_ramp] [list $decks::reopen $quick_ramp]]] \
       D [list 1 [list [list $decks::arrange $quick_ramp]]]]
test arrange_cleared_again {
    dict get [decks::arrange $ff 0 {CLK 1 D 1 RESET_B 0}] RESET_B
} [list 0 [list [list $decks::release $quick_ramp] [list $decks::arrange $quick_ramp]]]
test arrange_cleared_one {message {decks::arrange $ff 1 {CLK 0 D 0 RESET_B 0}}} \
    "decks: RESET_B asserted cannot leave a stored 1"
test pwl_edges {decks::pwl D 0 {{1e-9 1e-10} {2e-9 2e-10}}} \
    "vd D 0 pwl(0 0 9.5e-10 0 1.05e-09 {vdd} 1.9e-09 {vdd} 2.1e-09 0)"

# ----------------------------------------------------------------------------
# Trial verdict
# ----------------------------------------------------------------------------

set setup_job [dict create folder RUN vdd 1.2 ff $ff stored 0 expected {Q 1 Q_N 0} \
                   bracket {0 1.024e-9} steps 10]
set removal_job [dict merge $setup_job {expected {Q 0 Q_N 1}}]
set shown_one  {start 0 start_n 1.2 end 1.2 end_n 0 low 0 high 1.2 low_n 0 high_n 1.2 settle 5e-10}
set stayed     {start 0 start_n 1.2 end 0 end_n 1.2 low 0 high 0.01 low_n 1.19 high_n 1.2 settle 5e-10}

# Outputs must end within 10 % of the rail, 1.08 V and 0.12 V at 1.2 V.
test judge_shown {flipflop::judge $setup_job $shown_one} {{} 0}
test judge_end_just_inside {
    lindex [flipflop::judge $setup_job [dict merge $shown_one {end 1.0801}]] 0
} {}
test judge_end_just_outside {
    lindex [flipflop::judge $setup_job [dict merge $shown_one {end 1.0799}]] 0
} {{Q ends at 1.0799 V}}
test judge_inverse_just_outside {
    lindex [flipflop::judge $setup_job [dict merge $shown_one {end_n 0.1201}]] 0
} {{Q_N ends at 0.1201 V}}

# An output that should stand may not reach half the supply, 0.6 V.
test judge_glitch_just_inside {
    lindex [flipflop::judge $removal_job [dict merge $stayed {high 0.5999 low_n 0.6001}]] 0
} {}
test judge_glitch_just_outside {
    lindex [flipflop::judge $removal_job [dict merge $stayed {low_n 0.5999}]] 0
} {{Q_N, which should stay at 1, reaches 0.5999 V}}
test judge_glitch_on_q {
    lindex [flipflop::judge $removal_job [dict merge $stayed {high 0.6001}]] 0
} {{Q, which should stay at 0, reaches 0.6001 V}}
test judge_close_to_limit {
    lindex [flipflop::judge $setup_job [dict merge $shown_one {end 1.080011}]] 1
} 1
test judge_clear_of_limit {
    lindex [flipflop::judge $setup_job [dict merge $shown_one {end 1.080013}]] 1
} 0

# ----------------------------------------------------------------------------
# Bisection replay
# ----------------------------------------------------------------------------

# Lines that a check deck prints for a cell whose boundary lies at
# boundary: the passing end, the failing end, then steps halvings.
proc trials {job boundary {steps ""}} {
    global shown_one
    if {$steps eq ""} {
        set steps [dict get $job steps]
    }
    set failed {start 0 start_n 1.2 end 0 end_n 1.2 low 0 high 0.01 low_n 1.19 high_n 1.2 \
                settle 5e-10}
    lassign [dict get $job bracket] failing passing
    set lines {}
    set gaps [list $passing $failing]
    for {set n 0} {$n < $steps + 2} {incr n} {
        if {$n < 2} {
            set gap [lindex $gaps $n]
        } else {
            set gap [expr {($passing + $failing) / 2.0}]
        }
        set pass [expr {$gap >= $boundary}]
        set figures [expr {$pass ? $shown_one : $failed}]
        lappend lines "trial [format %g $gap] $pass [join [dict values $figures] { }]"
        if {$n == 1 && ($pass || ![expr {[lindex $gaps 0] >= $boundary}])} {
            break
        }
        if {$n >= 2} {
            if {$pass} {
                set passing $gap
            } else {
                set failing $gap
            }
        }
    }
    return [join $lines \n]
}

# The bracket of 1.024 ns halves to 1 ps steps, so a boundary at 300.5 ps
# leaves the passing end at 301 ps.
test bisection_converges {
    format %.6g [flipflop::bisection [trials $setup_job 3.005e-10] $setup_job]
} 3.01e-10
test bisection_negative_bracket {
    set job [dict merge $setup_job {bracket {-1.024e-9 0}}]
    format %.6g [flipflop::bisection [trials $job -3.005e-10] $job]
} -3e-10
test bisection_past_passing_end {
    message {flipflop::bisection [trials $setup_job 1.025e-9] $setup_job}
} "char: RUN: the passing end 1.024e-09 s of the bracket fails: Q ends at 0 V, Q_N ends at 1.2 V"
test bisection_failing_end_passes {
    message {flipflop::bisection [trials $setup_job -1e-12] $setup_job}
} "char: RUN: the failing end 0 s of the bracket passes"
test bisection_missing_trial {
    set lines [lrange [split [trials $setup_job 3.005e-10] \n] 0 end-1]
    message {flipflop::bisection [join $lines \n] $setup_job}
} "char: RUN: 11 trials, not 12"
test bisection_empty_output {message {flipflop::bisection "" $setup_job}} \
    "char: RUN: 0 trials, not 12"
test bisection_missing_figure {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 4 4 [lrange [lindex $lines 4] 0 end-1]] \n]
    string match "char: RUN: unparsed line 'trial *'" [message {flipflop::bisection $text $setup_job}]
} 1
test bisection_garbled_figure {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 4 4 [lreplace [lindex $lines 4] 5 5 nan]] \n]
    string match "char: RUN: unparsed line 'trial *'" [message {flipflop::bisection $text $setup_job}]
} 1
test bisection_off_middle {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 4 4 [lreplace [lindex $lines 4] 1 1 3e-10]] \n]
    message {flipflop::bisection $text $setup_job}
} "char: RUN: trial 5 is at 3e-10 s, not at 3.84e-10 s"
# The middle may be off by 1e-5 of the bracket, 10 fs here.
test bisection_middle_just_inside {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 4 4 [lreplace [lindex $lines 4] 1 1 3.84009e-10]] \n]
    format %.6g [flipflop::bisection $text $setup_job]
} 3.01e-10
test bisection_middle_just_outside {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 4 4 [lreplace [lindex $lines 4] 1 1 3.84011e-10]] \n]
    message {flipflop::bisection $text $setup_job}
} "char: RUN: trial 5 is at 3.84011e-10 s, not at 3.84e-10 s"
test bisection_mark_contradicted {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 0 0 [lreplace [lindex $lines 0] 2 2 0]] \n]
    message {flipflop::bisection $text $setup_job}
} "char: RUN: trial at 1.024e-09 s is marked 0, but its outputs pass"
# Outputs start within 1 % of their rails, 0.012 V at 1.2 V.
test bisection_start_just_inside {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 3 3 [lreplace [lindex $lines 3] 3 3 0.0119]] \n]
    format %.6g [flipflop::bisection $text $setup_job]
} 3.01e-10
test bisection_start_just_outside {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 3 3 [lreplace [lindex $lines 3] 3 3 0.0121]] \n]
    message {flipflop::bisection $text $setup_job}
} "char: RUN: trial at 2.56e-10 s starts with Q at 0.0121 V, not settled"
test bisection_inverse_start_outside {
    set lines [split [trials $setup_job 3.005e-10] \n]
    set text [join [lreplace $lines 3 3 [lreplace [lindex $lines 3] 4 4 1.1879]] \n]
    message {flipflop::bisection $text $setup_job}
} "char: RUN: trial at 2.56e-10 s starts with Q_N at 1.1879 V, not settled"

# ----------------------------------------------------------------------------
# Bracket around the neighbouring point
# ----------------------------------------------------------------------------

# Whole bracket of the setup at slews 0.01 ns: plus or minus (1 ns + half
# of both ramps, 1/60 ns), 2.0333 ns wide, which ten halvings take to a
# grid of 1.9857 ps.
set whole [flipflop::bracket setup [expr {0.01e-9 / 0.6}] [expr {0.01e-9 / 0.6}]]
set grid [expr {([lindex $whole 1] - [lindex $whole 0]) / 1024.0}]

# Position of a time on the grid of the whole bracket, in grid steps.
proc on_grid {time} {
    global whole grid
    set steps [expr {($time - [lindex $whole 0]) / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Plus or minus 0.5 ns around 0.03 ns needs 504 grid steps, so the
# bracket is 512 steps, 1.0167 ns, with 9 halvings: one fewer, at the
# same resolution.
test narrow_least_half {
    lassign [flipflop::narrow $whole 0.03e-9 0] failing passing halvings
    list $halvings [format %.5g [expr {($passing - $failing) / $grid}]] \
        [on_grid $failing] [on_grid $passing] \
        [expr {$failing <= -0.47e-9 && $passing >= 0.53e-9}]
} {9 512 1 1 1}

# At ss the first row of the setup of a falling D changes sign, 0.167,
# 0.030 and -0.184 ns. The bracket after the second point holds the third.
test narrow_sign_change {
    lassign [flipflop::narrow $whole 0.030e-9 [expr {0.030e-9 - 0.167e-9}]] failing passing
    expr {$failing < -0.184e-9 && $passing > -0.184e-9 && $failing < 0 && $passing > 0}
} 1

# The width of RESET_B steps by 0.44 ns over the last slew interval. A
# first step of 0.1 ns leaves the half width at 0.5 ns, which holds it;
# a step seen of 0.44 ns widens the half width to 0.66 ns.
test narrow_last_interval_step {
    set width [flipflop::bracket width [expr {1.3e-9 / 0.6}] [expr {1.3e-9 / 0.6}]]
    lassign [flipflop::narrow $width 0.35e-9 0.1e-9] failing passing
    expr {$failing < 0.35e-9 && $passing > 0.79e-9}
} 1
test narrow_step_widens {
    lassign [flipflop::narrow $whole 0.1e-9 -0.44e-9] failing passing
    expr {$failing <= -0.56e-9 && $passing >= 0.76e-9}
} 1

# Unequal steps in both orders give the same half width.
test narrow_step_sign {
    expr {[flipflop::narrow $whole 0.1e-9 -0.44e-9] eq [flipflop::narrow $whole 0.1e-9 0.44e-9]}
} 1

# A center near an end keeps the bracket inside the whole one.
test narrow_at_failing_end {
    lassign [flipflop::narrow $whole -1.0e-9 0] failing passing halvings
    list [expr {$failing == [lindex $whole 0]}] $halvings [on_grid $passing]
} {1 9 1}
test narrow_at_passing_end {
    lassign [flipflop::narrow $whole 1.0e-9 0] failing passing halvings
    list [expr {abs($passing - [lindex $whole 1]) < 1e-18}] $halvings [on_grid $failing]
} {1 9 1}

# A step too large to save a halving gives the whole bracket.
test narrow_no_saving {flipflop::narrow $whole 0 1e-9} [concat $whole 10]
test narrow_falling_bracket {message {flipflop::narrow {1e-9 -1e-9} 0 0}} \
    "char: bracket 1e-9 to -1e-9 s does not rise to its passing end"

# ----------------------------------------------------------------------------
# Chains of table points
# ----------------------------------------------------------------------------

set line [dict create cell fuv_test_ff corner tt header H netlist N ports {Q Q_N CLK D RESET_B VDD VSS} \
              vdd 1.2 powers VDD grounds VSS ff $ff run [file join $scratch chain] load 1e-15 \
              settle 5e-10 stored 0 before {CLK 0 D 0 RESET_B 1} expected {Q 1 Q_N 0} index 0]
set setup_line [dict merge $line [dict remove [lindex [flipflop::checks $ff] 0] cases]]
set width_line [dict merge $line [dict remove [lindex [flipflop::checks $ff] 6] cases]]

proc point_names {jobs} {
    lmap job $jobs {list [dict get $job row] [dict get $job column] [dict get $job values] \
                        [dict get $job steps]}
}

# Trials of a deck whose boundary lies at boundary, replayed.
proc replay {job boundary} {
    return [trials $job $boundary]
}

test chain_first_point {
    set job [flipflop::check_job $setup_line 0 0 {}]
    list [dict get $job bracket] [dict get $job steps] [file tail [dict get $job folder]]
} [list [flipflop::bracket setup [expr {0.01e-9 / 0.6}] [expr {0.01e-9 / 0.6}]] 10 setup_D_rise_0_0_0]

# The first point hands its result along its row and down its column.
test chain_from_first {
    set job [flipflop::check_job $setup_line 0 0 {}]
    set value [flipflop::bisection [replay $job 0.1e-9] $job]
    expr {[point_names [flipflop::next_points $job [replay $job 0.1e-9]]]
          eq [list [list 0 1 [list $value] 9] [list 1 0 [list $value] 9]]}
} 1
test chain_along_row {
    set job [flipflop::check_job $setup_line 0 1 {1.0e-10}]
    set value [flipflop::bisection [replay $job 0.05e-9] $job]
    expr {[point_names [flipflop::next_points $job [replay $job 0.05e-9]]]
          eq [list [list 0 2 [list 1.0e-10 $value] 9]]}
} 1
test chain_row_end {
    set job [flipflop::check_job $setup_line 3 3 {1.0e-10 5e-11}]
    flipflop::next_points $job [replay $job 0.05e-9]
} {}
test chain_down_column {
    set job [flipflop::check_job $setup_line 1 0 {1.0e-10}]
    set value [flipflop::bisection [replay $job 0.2e-9] $job]
    expr {[point_names [flipflop::next_points $job [replay $job 0.2e-9]]]
          eq [list [list 1 1 [list $value] 9] [list 2 0 [list 1.0e-10 $value] 9]]}
} 1
test chain_width_one_row {
    set job [flipflop::check_job $width_line 0 0 {}]
    lmap next [flipflop::next_points $job [replay $job 0.2e-9]] {
        list [dict get $next row] [dict get $next column]
    }
} {{0 1}}

# A narrower bracket whose passing end fails is run again over the whole
# bracket, with a note; a whole bracket that fails stops the run.
test chain_rerun_whole {
    set flipflop::notes {}
    set job [flipflop::check_job $setup_line 0 1 {-0.9e-9}]
    set next [flipflop::next_points $job [replay $job 0.1e-9]]
    list [llength $next] [dict get [lindex $next 0] bracket] [dict get [lindex $next 0] steps] \
        [file tail [dict get [lindex $next 0] folder]] \
        [lindex [flipflop::outcome [replay $job 0.1e-9] $job] 0] \
        [string match "SCRATCH/chain/fuv_test_ff/setup_D_rise_0_0_1: the passing end * s of\
                       the bracket fails: *; rerun over the whole bracket" \
             [string map [list $scratch SCRATCH] [lindex $flipflop::notes 0]]]
} [list 1 [flipflop::bracket setup [expr {0.01e-9 / 0.6}] [expr {0.0966e-9 / 0.6}]] 10 \
       setup_D_rise_0_0_1_whole rerun 1]
test chain_rerun_failing_end {
    set job [flipflop::check_job $setup_line 0 1 {0.9e-9}]
    lindex [flipflop::outcome [replay $job -0.5e-9] $job] 0
} rerun
test chain_whole_unbracketed {
    set job [flipflop::check_job $setup_line 0 1 {-0.9e-9} 1]
    string match "char: *: the passing end * s of the bracket fails: *" \
        [message {flipflop::outcome [replay $job 2e-9] $job}]
} 1
test chain_garbled_trial {
    set job [flipflop::check_job $setup_line 0 1 {1.0e-10}]
    set lines [split [replay $job 0.05e-9] \n]
    set text [join [lreplace $lines 0 0 [lreplace [lindex $lines 0] 3 3 x]] \n]
    string match "char: *: unparsed line 'trial *'" [message {flipflop::next_points $job $text}]
} 1

# ----------------------------------------------------------------------------
# Settle probe
# ----------------------------------------------------------------------------

set probe_job [dict create folder RUN events [flipflop::probe_events $ff] \
                   slews {1e-11 3.294e-10 1.3e-09}]

# Each event and slew prints the time to resolve both outputs.
proc resolve_lines {changes} {
    set lines {}
    foreach slew {1e-11 3.294e-10 1.3e-09} {
        foreach event {0 1 2} {
            set late {1e-10 9e-11}
            if {[dict exists $changes $event,$slew]} {
                set late [dict get $changes $event,$slew]
            }
            lappend lines "resolve $event $slew [join $late { }]"
        }
    }
    return [join $lines \n]
}

test probe_events {
    lmap event [flipflop::probe_events $ff] {lassign $event pin stored - after; list $pin $stored $after}
} {{CLK 0 1} {CLK 1 0} {RESET_B 1 0}}

# The slowest output of any event and slew sets the settle time, twice
# over, whichever output and event it is.
test settle_slowest_q {
    format %.6g [flipflop::settle_time [resolve_lines {2,3.294e-10 {2.5e-10 1e-10}}] $probe_job]
} 5e-10
test settle_slowest_q_n {
    format %.6g [flipflop::settle_time [resolve_lines {0,1e-11 {1e-10 2.5e-10}}] $probe_job]
} 5e-10
test settle_negative_kept {
    format %.6g [flipflop::settle_time [resolve_lines {0,1.3e-09 {-5e-10 -6e-10}}] $probe_job]
} 2e-10
test settle_never_late {
    set changes {}
    foreach slew {1e-11 3.294e-10 1.3e-09} {
        foreach event {0 1 2} {
            dict set changes $event,$slew {-1e-10 -2e-10}
        }
    }
    message {flipflop::settle_time [resolve_lines $changes] $probe_job}
} "char: RUN: outputs resolve -1e-10 s after the ramp ends"
test settle_missing_line {
    set lines [lrange [split [resolve_lines {}] \n] 0 end-1]
    message {flipflop::settle_time [join $lines \n] $probe_job}
} "char: RUN: 8 resolve lines, not 9"
test settle_garbled_line {
    set lines [split [resolve_lines {}] \n]
    set text [join [lreplace $lines 4 4 "resolve 1 3.294e-10 1e-10 nan"] \n]
    message {flipflop::settle_time $text $probe_job}
} "char: RUN: unparsed line 'resolve 1 3.294e-10 1e-10 nan'"

# ----------------------------------------------------------------------------
# Deck summary
# ----------------------------------------------------------------------------

# Two check decks and one arc deck. A trial counts as run longer when its
# settle time exceeds the job's by more than 0.1 %; the rerun deck is the
# one over the whole bracket after a narrower one.
proc summary_trials {settles} {
    set lines {}
    foreach settle $settles {
        lappend lines "trial 1e-10 1 0 1.2 1.2 0 0 1.2 0 1.2 $settle"
    }
    return [join $lines \n]
}
set summary_jobs [list \
    {folder a kind check settle 5e-10 whole 0 values {}} \
    {folder b kind check settle 5e-10 whole 1 values {1e-10}} \
    {folder c kind arc}]
test summary_counts {
    char::summary $summary_jobs \
        [dict create a [summary_trials {5e-10 5.004e-10 1.5e-9}] \
             b [summary_trials {5e-10 5.006e-10}] c ""] \
        {a 2.0 b 3.5 c 1.3}
} [list "arc           1 decks      1.3 core-s" \
       "check         2 decks      5.5 core-s, 5 trials, 2 run longer, 1 reruns"]
test summary_garbled_trial {
    string match "char: a: unparsed line 'trial *'" [message {char::summary $summary_jobs \
        [dict create a "trial 1e-10 1 0 1.2" b "" c ""] {a 1 b 1 c 1}}]
} 1
test summary_missing_time {
    message {char::summary $summary_jobs [dict create a "" b "" c ""] {a 1 b 1}}
} {key "c" not known in dictionary}

# Cases of one check keep the largest value, in either order.
test keep_largest_low_first {
    set values [flipflop::keep_largest {} key {0 0} 0.1]
    dict get [flipflop::keep_largest $values key {0 0} 0.3] key {0 0}
} 0.3
test keep_largest_high_first {
    set values [flipflop::keep_largest {} key {0 0} 0.3]
    dict get [flipflop::keep_largest $values key {0 0} 0.1] key {0 0}
} 0.3
test keep_largest_negative {
    set values [flipflop::keep_largest {} key {0 0} -0.3]
    dict get [flipflop::keep_largest $values key {0 0} -0.1] key {0 0}
} -0.1

# ----------------------------------------------------------------------------
# Event deck output
# ----------------------------------------------------------------------------

set clock_job [dict create folder RUN vdd 1.2 ff $ff pin CLK stored 0 after 1 \
                   before {CLK 0 D 1 RESET_B 1}]

proc event_points {changes} {
    set lines {}
    foreach slew $char::slews {
        foreach load $char::loads {
            set fields [dict create slew [expr {$slew * 1e-9}] load [expr {$load * 1e-12}] \
                            delay 5e-11 transition 4e-11 delay_n 6e-11 transition_n 3e-11 \
                            qvdd -2e-15 qvss 1e-15 qin -7.2e-15 i1vdd 0 i1vss 0 i1in 0 \
                            vstart 0 vstart_n 1.2 vend 1.2 vend_n 0 start 1e-9 tstop 3e-9]
            if {[dict exists $changes $slew,$load]} {
                set fields [dict merge $fields [dict get $changes $slew,$load]]
            } elseif {[dict exists $changes all]} {
                set fields [dict merge $fields [dict get $changes all]]
            }
            lappend lines "point [join [dict values $fields] { }]"
        }
    }
    return [join $lines \n]
}

# Hand calculation at slew 0.01 ns, load 0.001 pF: supplied 1.2 * (2e-15 +
# 1e-15) / 2 = 1.8e-15 J, both loads 1e-15 * 1.44 = 1.44e-15 J, so each
# output takes (1.8 - 1.44) / 2 = 0.18e-15 J = 0.00018 pJ. Input charge
# 7.2e-15 C over 1.2 V is 0.006 pF.
test event_hand_point {
    set grids [flipflop::event_grids [event_points {}] $clock_job]
    lmap value [list [dict get $grids Q delay] [dict get $grids Q_N delay] \
                    [dict get $grids Q_N transition] [dict get $grids Q energy] \
                    [dict get $grids Q_N energy] [dict get $grids capacitance]] {
        format %.6g [lindex $value 0 0]
    }
} {0.05 0.06 0.03 0.00018 0.00018 0.006}

# 1 nA from VDD into VSS over the 2 ns from the start is 2.4e-18 J at
# 1.2 V, half of it from each output's energy.
test event_leakage_removed {
    set grids [flipflop::event_grids [event_points {all {i1vdd -1e-9 i1vss 1e-9}}] $clock_job]
    format %.6g [lindex [dict get $grids Q energy] 0 0]
} 0.0001788
test event_falling_input {
    set job [dict merge $clock_job {pin RESET_B stored 1 after 0 before {CLK 0 D 1 RESET_B 1}}]
    set grids [flipflop::event_grids [event_points {all {qin 7.2e-15 vstart 1.2 vstart_n 0
        vend 0 vend_n 1.2}}] $job]
    format %.6g [lindex [dict get $grids capacitance] 0 0]
} 0.006
test event_end_just_inside {
    llength [dict get [flipflop::event_grids [event_points {0.3294,0.039 {vend_n 0.0119}}] \
                           $clock_job] Q delay]
} 7
test event_end_just_outside {
    message {flipflop::event_grids [event_points {0.3294,0.039 {vend_n 0.0121}}] $clock_job}
} "char: RUN: Q_N ends at 0.0121 V, not settled, at slew 0.3294 ns and load 0.039 pF"
test event_start_just_inside {
    llength [dict get [flipflop::event_grids [event_points {0.3294,0.3 {vstart 0.0119}}] \
                           $clock_job] Q_N delay]
} 7
test event_start_just_outside {
    message {flipflop::event_grids [event_points {0.3294,0.3 {vstart 0.0121}}] $clock_job}
} "char: RUN: Q starts at 0.0121 V, not settled, at slew 0.3294 ns and load 0.3 pF"
test event_missing_point {
    set lines [lrange [split [event_points {}] \n] 0 end-1]
    message {flipflop::event_grids [join $lines \n] $clock_job}
} "char: RUN: 48 points, not 49"
test event_wrong_order {
    set lines [split [event_points {}] \n]
    set swapped [lreplace $lines 0 1 [lindex $lines 1] [lindex $lines 0]]
    message {flipflop::event_grids [join $swapped \n] $clock_job}
} "char: RUN: point 1 is not slew 0.01 ns, load 0.001 pF"
test event_negative_delay {
    message {flipflop::event_grids [event_points {0.01,0.001 {delay_n -1e-12}}] $clock_job}
} "char: RUN: Q_N delay -1e-12 or transition 3e-11 is not positive at slew 0.01 ns and load 0.001 pF"
test event_garbled {
    set lines [split [event_points {}] \n]
    set text [join [lreplace $lines 2 2 [lreplace [lindex $lines 2] 4 4 abc]] \n]
    string match "char: RUN: unparsed line 'point *'" [message {flipflop::event_grids $text $clock_job}]
} 1

# ----------------------------------------------------------------------------
# Quiet edge and leakage output
# ----------------------------------------------------------------------------

set quiet_job [dict create folder RUN vdd 1.2 ff $ff pin CLK edge fall \
                   states {{0 {CLK 1 D 0 RESET_B 1}} {1 {CLK 1 D 0 RESET_B 1}}}]

proc quiet_lines {changes} {
    set lines {}
    foreach slew $char::slews {
        foreach index {0 1} stored {0 1} {
            set fields [dict create index $index slew [expr {$slew * 1e-9}] qin 3.96e-15 \
                            i1in 0 vend [expr {1.2 * $stored}] vend_n [expr {1.2 * !$stored}] \
                            tstop 3e-9]
            if {[dict exists $changes $slew,$index]} {
                set fields [dict merge $fields [dict get $changes $slew,$index]]
            }
            lappend lines "quiet [join [dict values $fields] { }]"
        }
    }
    return [join $lines \n]
}

# 3.96e-15 C returned through the falling pin over 1.2 V is 0.0033 pF.
test quiet_hand {
    set grids [flipflop::quiet_grids [quiet_lines {}] $quiet_job]
    list [llength $grids] [llength [lindex $grids 0]] [format %.6g [lindex $grids 1 6 0]]
} {2 7 0.0033}
test quiet_output_just_inside {
    llength [flipflop::quiet_grids [quiet_lines {0.174,1 {vend 1.1881}}] $quiet_job]
} 2
test quiet_output_just_outside {
    message {flipflop::quiet_grids [quiet_lines {0.174,1 {vend 1.1879}}] $quiet_job}
} "char: RUN: state 1 ends with an output at 1.1879 V, not 1, at slew 0.174 ns"
test quiet_inverse_just_outside {
    message {flipflop::quiet_grids [quiet_lines {0.174,0 {vend_n 1.1879}}] $quiet_job}
} "char: RUN: state 0 ends with an output at 1.1879 V, not 1, at slew 0.174 ns"
test quiet_missing_line {
    set lines [lrange [split [quiet_lines {}] \n] 1 end]
    message {flipflop::quiet_grids [join $lines \n] $quiet_job}
} "char: RUN: 13 quiet lines, not 14"

# A grid of one column gives the capacitance at the stated slew.
test capacitance_one_column {
    char::capacitance [list {{0.001} {0.004} {0.002}} {{0.003} {0.002} {0.005}}]
} {0.004 0.001 0.005}
test capacitance_one_column_reversed {
    char::capacitance [list {{0.003} {0.002} {0.005}} {{0.001} {0.004} {0.002}}]
} {0.004 0.001 0.005}

set leakage_job [dict create folder RUN vdd 1.2 \
                     states {{00001 0 {CLK 0 D 0 RESET_B 0}} {00110 1 {CLK 0 D 0 RESET_B 1}}}]
test leakage_hand {
    flipflop::leakage_states "state 00001 4.08e-10 0 1.2\nstate 00110 5.46e-10 1.2 0\n" $leakage_job
} {00001 408.0 00110 546.0}
test leakage_held_just_inside {
    dict size [flipflop::leakage_states "state 00001 4.08e-10 0.0119 1.2\nstate 00110 5.46e-10 1.1881 0\n" \
                   $leakage_job]
} 2
test leakage_lost_just_outside {
    message {flipflop::leakage_states "state 00001 4.08e-10 0 1.2\nstate 00110 5.46e-10 1.1879 0\n" \
                 $leakage_job}
} "char: RUN: state 00110 does not hold its stored value, an output ends at 1.1879 V"
test leakage_inverse_lost {
    message {flipflop::leakage_states "state 00001 4.08e-10 0 1.1879\nstate 00110 5.46e-10 1.2 0\n" \
                 $leakage_job}
} "char: RUN: state 00001 does not hold its stored value, an output ends at 1.1879 V"
test leakage_missing_state {
    message {flipflop::leakage_states "state 00001 4.08e-10 0 1.2\n" $leakage_job}
} "char: RUN: no leakage of state 00110"
test leakage_garbled {
    message {flipflop::leakage_states "state 00001 4.08e-10 0\nstate 00110 5.46e-10 1.2 0\n" \
                 $leakage_job}
} "char: RUN: unparsed line 'state 00001 4.08e-10 0'"

# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

source [file join $root tools liberty.tcl]

proc grid {value} {
    return [lrepeat 7 [lrepeat 7 $value]]
}

proc arc {delay} {
    return [dict create delay [grid $delay] transition [grid 0.05] energy [grid 0.002]]
}

# Check tables hold 0.1 times the row plus 0.01 times the column, so that
# an exchange of the axes shows.
proc ff_figures {card ff} {
    set values [dict create]
    foreach check [flipflop::checks $ff] {
        set key [list [dict get $check pin] [dict get $check related] \
                     [dict get $check timing_type] [dict get $check table]]
        set count [llength $flipflop::slews]
        for {set row 0} {$row < $count} {incr row} {
            for {set column 0} {$column < $count} {incr column} {
                dict set values $key [list $row $column] [expr {0.1 * $row + 0.01 * $column}]
            }
        }
    }
    set leakage [dict create]
    foreach vector [card::vectors {CLK D RESET_B}] {
        foreach stored {0 1} {
            if {![dict get $vector RESET_B] && $stored} {
                continue
            }
            dict set leakage "[join [dict values $vector] {}]$stored[expr {!$stored}]" 500.0
        }
    }
    set timing [dict create]
    foreach output {Q Q_N} edge {fall rise} {
        dict set timing $output clock rise [arc 0.3]
        dict set timing $output clock fall [arc 0.25]
        dict set timing $output clear $edge [arc 0.2]
    }
    set pins [dict create]
    foreach pin {CLK D RESET_B} {
        dict set pins $pin rise {0.003 0.0029 0.0031}
        dict set pins $pin fall {0.003 0.0029 0.0031}
    }
    return [dict create name fuv_test_ff card $card inputs {CLK D RESET_B} ff $ff area 30.24 \
                leakage $leakage timing $timing pins $pins \
                checks [flipflop::check_tables $ff $values]]
}

proc ff_cell {} {
    global card ff
    set text [library::text {name tt vdd 1.2 temp 25} [list [ff_figures $card $ff]] ff_tt.lib]
    set library [liberty::read [write_file ff_tt.lib $text]]
    return [liberty::cell $library fuv_test_ff]
}

# A flip-flop and a domino cell each keep their own check index, and
# widths are the flip-flop's alone.
test check_templates_both {
    set lines [lmap line [library::check_templates {{ff 1} {domino 1}}] {
        if {![regexp {lu_table_template \((\w+)\)|index_1 \("([^"]*)"\)} $line -> name index]} {
            continue
        }
        string cat $name $index
    }]
    join $lines |
} "constraint_3x3|0.01, 0.3294, 1.3|constraint_4x4|0.01, 0.0966, 0.3294, 1.3|width_4|0.01, 0.0966, 0.3294, 1.3"
test check_templates_domino_only {
    lmap line [library::check_templates {{domino 1} {name inv}}] {
        if {![regexp {lu_table_template \((\w+)\)} $line -> name]} {
            continue
        }
        set name
    }
} constraint_3x3
test check_templates_none {library::check_templates {{name inv}}} {}

# Two indices of one size would share a template name.
test check_templates_clash {
    set saved $domino::slews
    set domino::slews {0.01 0.2 0.3294 1.3}
    set message [message {library::check_templates {{ff 1} {domino 1}}}]
    set domino::slews $saved
    set message
} "char: two check indices of 4 slews differ"

proc timing_groups {cell pin} {
    set result {}
    foreach group [liberty::children [liberty::pin $cell $pin] timing] {
        set tables {}
        foreach child [dict get $group groups] {
            lappend tables [dict get $child type]
        }
        lappend result [list [liberty::attribute $group related_pin] \
                            [liberty::attribute $group timing_type] \
                            [liberty::attribute $group timing_sense ""] $tables]
    }
    return $result
}

test liberty_ff_group {
    set group [lindex [liberty::children [ff_cell] ff] 0]
    list [dict get $group names] [liberty::attribute $group clocked_on] \
        [liberty::attribute $group next_state] [liberty::attribute $group clear]
} {{IQ IQN} CLK D !RESET_B}
test liberty_clock_pin {
    set pin [liberty::pin [ff_cell] CLK]
    list [liberty::attribute $pin clock] [timing_groups [ff_cell] CLK]
} {true {{CLK min_pulse_width {} {rise_constraint fall_constraint}}}}
test liberty_data_pin {
    list [liberty::attribute [liberty::pin [ff_cell] D] nextstate_type] [timing_groups [ff_cell] D]
} {data {{CLK setup_rising {} {rise_constraint fall_constraint}}\
         {CLK hold_rising {} {rise_constraint fall_constraint}}}}
test liberty_clear_pin {timing_groups [ff_cell] RESET_B} \
    {{CLK recovery_rising {} rise_constraint} {CLK removal_rising {} rise_constraint}\
     {RESET_B min_pulse_width {} fall_constraint}}
test liberty_q_pin {
    list [liberty::attribute [liberty::pin [ff_cell] Q] function] [timing_groups [ff_cell] Q]
} {IQ {{CLK rising_edge non_unate {cell_rise rise_transition cell_fall fall_transition}}\
       {RESET_B clear positive_unate {cell_fall fall_transition}}}}
test liberty_q_n_pin {
    list [liberty::attribute [liberty::pin [ff_cell] Q_N] function] [timing_groups [ff_cell] Q_N]
} {IQN {{CLK rising_edge non_unate {cell_rise rise_transition cell_fall fall_transition}}\
        {RESET_B preset negative_unate {cell_rise rise_transition}}}}
test liberty_internal_power {
    lmap group [liberty::children [liberty::pin [ff_cell] Q_N] internal_power] {
        list [liberty::attribute $group related_pin] \
            [lmap child [dict get $group groups] {dict get $child type}]
    }
} {{CLK {rise_power fall_power}} {RESET_B rise_power}}

# Rows follow the constrained pin's slew and columns the related pin's.
test liberty_setup_table {
    set group [lindex [liberty::children [liberty::pin [ff_cell] D] timing] 0]
    set table [dict get [lindex [dict get $group groups] 0] table]
    list [dict get $table variable_1] [dict get $table variable_2] [dict get $table index_1] \
        [lindex [dict get $table values] 2]
} {constrained_pin_transition related_pin_transition {0.01 0.0966 0.3294 1.3} {0.2 0.21 0.22 0.23}}
test liberty_width_table {
    set group [lindex [liberty::children [liberty::pin [ff_cell] CLK] timing] 0]
    set table [dict get [lindex [dict get $group groups] 1] table]
    list [dict get $table variable_1] [dict get $table values]
} {related_pin_transition {{0.0 0.01 0.02 0.03}}}

# Twelve states: eight with RESET_B high and both stored values, four
# cleared ones with Q low only.
test liberty_leakage_states {
    set whens [lmap pair [liberty::leakage_states [ff_cell]] {lindex $pair 0}]
    list [llength $whens] [lindex $whens 0] [lindex $whens 2] \
        [llength [lsearch -all -glob $whens "*!RESET_B&Q&*"]]
} {12 !CLK&!D&!RESET_B&!Q&Q_N !CLK&!D&RESET_B&Q&!Q_N 0}
test figures_no_runs {
    message {flipflop::figures fuv_test_ff $card {} {}}
} "char: fuv_test_ff has no leakage run"
test figures_no_clock_run {
    set job [dict create cell fuv_test_ff folder RUN kind ff_leakage vdd 1.2 \
                 states {{00001 0 {CLK 0 D 0 RESET_B 0}}}]
    message {flipflop::figures fuv_test_ff $card [list $job] {RUN "state 00001 4e-10 0 1.2"}}
} "char: fuv_test_ff has no run of the clock taking 0"
test liberty_missing_check {
    message {flipflop::check_tables $ff [dict create]}
} "char: no setup of D rise at slew point 0 0"
