# ============================================================================
# test_char.tcl    characteriser arcs, parsers and inputs
# ============================================================================

source [file join $root char char.tcl]


proc message {script} {
    global scratch
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return [string map [list $scratch SCRATCH] $result]
}

# ----------------------------------------------------------------------------
# Function evaluation
# ----------------------------------------------------------------------------

test evaluate_inverter {
    list [arcs::evaluate "!A" {A 0}] [arcs::evaluate "!A" {A 1}]
} {1 0}
test evaluate_majority {
    set values {}
    foreach vector [card::vectors {A B C}] {
        lappend values [arcs::evaluate "A&B | B&C | C&A" $vector]
    }
    set values
} {0 0 0 1 0 1 1 1}
# Liberty binds ^ before &: A&B^C is A&(B^C), which is 0 at A=0, B=1, C=0.
test evaluate_xor_before_and {arcs::evaluate "A&B^C" {A 0 B 1 C 0}} 0
test evaluate_and_before_or {arcs::evaluate "A|B&C" {A 1 B 0 C 0}} 1
test evaluate_unknown_pin {message {arcs::evaluate "A&D" {A 1}}} \
    "arcs: expression 'A&D' names D, which has no value"
test evaluate_bad_operator {message {arcs::evaluate "A+B" {A 1 B 1}}} \
    "arcs: expression 'A+B' holds '+'"
test evaluate_unbalanced {message {arcs::evaluate "(A&B" {A 1 B 1}}} \
    "arcs: expression '(A&B' does not parse"
test vectors_order {card::vectors {A B}} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}
test vectors_none {card::vectors {}} {{}}

# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

test arcs_inverter {arcs::combinational {A} Y "!A"} \
    {{pin A output Y sense negative_unate states {{}}}}
test arcs_majority_side_states {
    set arc [lindex [arcs::combinational {A B C} Y "A&B | B&C | C&A"] 0]
    list [dict get $arc pin] [dict get $arc sense] [dict get $arc states]
} {A positive_unate {{B 0 C 1} {B 1 C 0}}}
test arcs_majority_count {llength [arcs::combinational {A B C} Y "A&B | B&C | C&A"]} 3
test arcs_unused_input {llength [arcs::combinational {A B} Y "!A"]} 1
test arcs_xor_refused {message {arcs::combinational {A B} Y "A^B"}} \
    "arcs: A to Y is not unate, which the characteriser does not handle"
test output_edge_negative {arcs::output_edge negative_unate rise} fall
test output_edge_positive {arcs::output_edge positive_unate fall} fall

# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

set fast {delay {{1 5}} transition {{10 50}} energy {{100 500}}}
set slow {delay {{2 4}} transition {{20 40}} energy {{200 400}}}

# The state with the larger delay wins point by point, with its own
# transition and energy, in either order of the states.
test slowest_fast_first {
    set merged [arcs::slowest [list $fast $slow]]
    list [dict get $merged delay] [dict get $merged transition] \
        [dict get $merged energy] [dict get $merged state]
} {{{2 5}} {{20 50}} {{200 500}} {{1 0}}}
test slowest_slow_first {
    set merged [arcs::slowest [list $slow $fast]]
    list [dict get $merged delay] [dict get $merged transition] \
        [dict get $merged energy] [dict get $merged state]
} {{{2 5}} {{20 50}} {{200 500}} {{0 1}}}
test slowest_single {dict get [arcs::slowest [list $fast]] delay} {{1 5}}
test slowest_none {message {arcs::slowest {}}} "arcs: no side state to choose from"
test slowest_size_mismatch {
    message {arcs::slowest [list $fast {delay {{1 2 3}} transition {{1 2 3}} energy {{1 2 3}}}]}
} "arcs: side-state grids differ in size"

# ----------------------------------------------------------------------------
# Capacitance over side states
# ----------------------------------------------------------------------------

set low_grid  {{0.001 0.002} {0.003 0.004}}
set high_grid {{0.005 0.006} {0.007 0.009}}
test capacitance_low_first {char::capacitance [list $low_grid $high_grid]} {0.009 0.001 0.009}
test capacitance_high_first {char::capacitance [list $high_grid $low_grid]} {0.009 0.001 0.009}

# ----------------------------------------------------------------------------
# Datasheet point
# ----------------------------------------------------------------------------

test point_grid {char::datasheet_point} {0.0966 0.0234}
test point_picoseconds {char::datasheet_point ps fF} {96.6 23.4}
test point_seconds {char::datasheet_point s F} {9.66e-11 2.34e-14}
test point_on_axes {
    lassign [char::datasheet_point] slew load
    expr {[list [lsearch -exact $char::slews $slew] [lsearch -exact $char::loads $load]]
          eq $char::point}
} 1
test point_unknown_time_unit {message {char::datasheet_point us fF}} "char: no time unit us"
test point_unknown_capacitance_unit {message {char::datasheet_point ps nF}} \
    "char: no capacitance unit nF"

# ----------------------------------------------------------------------------
# Arc deck output
# ----------------------------------------------------------------------------

# One point line for every slew and load of the grid, with the given
# fields replacing the defaults.
proc points {changes} {
    set lines {}
    foreach slew $char::slews {
        foreach load $char::loads {
            set fields [dict create slew [expr {$slew * 1e-9}] load [expr {$load * 1e-12}] \
                            delay 5e-11 transition 4e-11 qvdd -2e-15 qvss 1e-15 qin -7.2e-15 \
                            i0vdd 0 i0vss 0 i0in 0 i1vdd 0 i1vss 0 i1in 0 vend 1.2 tstop 2e-9]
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

set rise_job [dict create folder RUN vdd 1.2 input_edge rise output_edge rise]

# Hand calculation at slew 0.01 ns, load 0.001 pF:
# supplied 1.2 * (2e-15 + 1e-15) / 2 = 1.8e-15 J, load 0.5 * 1e-15 * 1.44
# = 0.72e-15 J, so 1.08e-15 J = 0.00108 pJ. Input charge 7.2e-15 C over
# 1.2 V is 6 fF = 0.006 pF. Delay 5e-11 s = 0.05 ns.
test grids_hand_point {
    set grids [char::arc_grids [points {}] $rise_job]
    list [format %.6g [lindex [dict get $grids delay] 0 0]] \
        [format %.6g [lindex [dict get $grids transition] 0 0]] \
        [format %.6g [lindex [dict get $grids energy] 0 0]] \
        [format %.6g [lindex [dict get $grids capacitance] 0 0]]
} {0.05 0.04 0.00108 0.006}

# Leakage over the window: 1 nA from VDD and into VSS for 2 ns at 1.2 V
# is 2.4e-18 J, so the energy drops by 2.4e-6 pJ.
test grids_leakage_removed {
    set grids [char::arc_grids [points {all {i0vdd -1e-9 i0vss 1e-9 i1vdd -1e-9 i1vss 1e-9}}] \
                   $rise_job]
    format %.6g [lindex [dict get $grids energy] 0 0]
} 0.0010776

# A falling input returns charge through the pin, so the sign turns.
test grids_fall_capacitance {
    set job [dict merge $rise_job {input_edge fall output_edge fall}]
    set grids [char::arc_grids [points {all {qin 7.2e-15 vend 0}}] $job]
    format %.6g [lindex [dict get $grids capacitance] 0 0]
} 0.006

# Settling limit is 1 % of the supply, 0.012 V at 1.2 V.
test grids_settled_just_inside {
    set grids [char::arc_grids [points {0.3294,0.039 {vend 1.1881}}] $rise_job]
    llength [dict get $grids delay]
} 7
test grids_settled_just_outside {
    message {char::arc_grids [points {0.3294,0.039 {vend 1.1879}}] $rise_job}
} "char: RUN: output ends at 1.1879 V, not settled, at slew 0.3294 ns and load 0.039 pF"
test grids_short_field {
    set lines [split [points {}] \n]
    set text [join [lreplace $lines 3 3 [lrange [lindex $lines 3] 0 end-1]] \n]
    string match "char: RUN: unparsed line 'point *'" [message {char::arc_grids $text $rise_job}]
} 1
test grids_garbled_number {
    set lines [split [points {}] \n]
    set text [join [lreplace $lines 3 3 [lreplace [lindex $lines 3] 3 3 nan]] \n]
    string match "char: RUN: unparsed line 'point *'" [message {char::arc_grids $text $rise_job}]
} 1
test grids_missing_point {
    set lines [lrange [split [points {}] \n] 0 end-1]
    message {char::arc_grids [join $lines \n] $rise_job}
} "char: RUN: 48 points, not 49"
test grids_wrong_order {
    set lines [split [points {}] \n]
    set swapped [lreplace $lines 0 1 [lindex $lines 1] [lindex $lines 0]]
    message {char::arc_grids [join $swapped \n] $rise_job}
} "char: RUN: point 1 is not slew 0.01 ns, load 0.001 pF"
test grids_negative_delay {
    message {char::arc_grids [points {0.01,0.001 {delay -1e-12}}] $rise_job}
} "char: RUN: delay -1e-12 or transition 4e-11 is not positive at slew 0.01 ns and load 0.001 pF"
test grids_empty_output {message {char::arc_grids "" $rise_job}} "char: RUN: 0 points, not 49"

# ----------------------------------------------------------------------------
# Leakage deck output
# ----------------------------------------------------------------------------

test leakage_states_hand {
    char::leakage_states "state 0 7.5e-11\nstate 1 1.57e-10\n" \
        {folder RUN} [card::vectors {A}]
} {0 75.0 1 157.0}

# Leading zeros survive in the deck and in the keys; 010 must not turn
# into the octal number 8.
test leakage_deck_bits {
    set job [dict create cell fuv_maj3_1 corner tt header H netlist N \
                 ports {Y A B C VDD VSS} powers {VDD} grounds {VSS} inputs {A B C} \
                 vdd 1.2 vectors [card::vectors {A B C}]]
    regexp -all {echo "state 010 } [decks::leakage $job]
} 1
test leakage_states_three_inputs {
    set text ""
    foreach bits {000 001 010 011 100 101 110 111} power {1 2 3 4 5 6 7 8} {
        append text "state $bits ${power}e-12\n"
    }
    dict get [char::leakage_states $text {folder RUN} [card::vectors {A B C}]] 010
} 3.0
test leakage_states_missing {
    message {char::leakage_states "state 0 7.5e-11\n" {folder RUN} [card::vectors {A}]}
} "char: RUN: 1 leakage states, not 2"
test leakage_states_garbled {
    message {char::leakage_states "state 0 abc\nstate 1 1e-10\n" {folder RUN} [card::vectors {A}]}
} "char: RUN: unparsed line 'state 0 abc'"

# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

set tt_corner {name tt process tt vdd 1.2 temp 25}
set header_text ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n"

test header_good {
    char::check_header [write_file header.spice $header_text] $tt_corner
} ""
test header_wrong_supply {
    message {char::check_header [write_file header.spice \
        [string map {vdd=1.2 vdd=1.08} $header_text]] $tt_corner}
} "char: model header SCRATCH/header.spice has .param vdd 1.08, corner tt has vdd 1.2"
test header_wrong_temperature {
    message {char::check_header [write_file header.spice \
        [string map {".temp 25" ".temp 125"} $header_text]] $tt_corner}
} "char: model header SCRATCH/header.spice has .temp 125, corner tt has temp 25"
test header_no_models {
    message {char::check_header [write_file header.spice ".temp 25\n.param vdd=1.2\n"] $tt_corner}
} "char: model header SCRATCH/header.spice has no .lib line"
test header_missing {
    message {char::check_header [file join $scratch none.spice] $tt_corner}
} "char: no readable model header SCRATCH/none.spice"

# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

test ports_extracted {
    char::ports [write_file cell.spice \
        "* cell\n.subckt fuv_x Y A\n+ VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"] fuv_x
} {Y A VDD VSS}
test ports_with_parameters {
    char::ports [write_file cell.spice ".SUBCKT fuv_x Y A VDD VSS m=1\n.ENDS\n"] fuv_x
} {Y A VDD VSS}
test ports_other_cell {
    message {char::ports [write_file cell.spice ".subckt fuv_y Y A VDD VSS\n.ends\n"] fuv_x}
} "char: SCRATCH/cell.spice holds no subcircuit fuv_x"
test ports_missing_netlist {message {char::ports [file join $scratch none.spice] fuv_x}} \
    "char: no readable netlist SCRATCH/none.spice"
test pins_mismatch {
    message {char::same_pins {pins {Y output A input VDD power VSS ground}} {Y B VDD VSS} NET}
} "char: card pins (A VDD VSS Y) differ from the ports of NET (B VDD VSS Y)"

# ----------------------------------------------------------------------------
# Command line and inputs
# ----------------------------------------------------------------------------

# A deck that names no known subcircuit fails, and the pool reports it
# after the other deck has run.
test pool_failed_deck {
    foreach name {good bad} {
        file mkdir [file join $scratch pool $name]
    }
    write_file pool/good/deck.sp "* good\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    write_file pool/bad/deck.sp "* bad\nx1 a 0 fuv_none\nv1 a 0 1\n.op\n.end\n"
    set jobs [list [dict create folder [file join $scratch pool good] deck deck.sp] \
                  [dict create folder [file join $scratch pool bad] deck deck.sp]]
    set text [message {pool::run $jobs 2}]
    list [string match "pool: ngspice failed: deck.sp in SCRATCH/pool/bad (*)" $text] \
        [file exists [file join $scratch pool good deck.log]]
} {1 1}

# A follow-up adds a deck that runs in the same pool, and a follow-up
# that fails fails the run after every deck has ended.
proc pool_job {name {then ""}} {
    global scratch
    set folder [file join $scratch follow $name]
    file mkdir $folder
    write_file follow/$name/deck.sp "* $name\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"
    set job [dict create folder $folder deck deck.sp name $name]
    if {$then ne ""} {
        dict set job then $then
    }
    return $job
}
proc add_second {job output} {
    return [list [pool_job second]]
}
proc broken_follow_up {job output} {
    error "no next point"
}
test pool_follow_up {
    set outputs [pool::run [list [pool_job first add_second] [pool_job third]] 1]
    list [lmap job $pool::ran {dict get $job name}] [dict size $outputs] \
        [dict size [pool::seconds]]
} {{first second third} 3 3}
test pool_follow_up_fails {
    set text [message {pool::run [list [pool_job first broken_follow_up] [pool_job third]] 1}]
    list [string match "pool: ngspice failed: deck.sp in SCRATCH/follow/first\
                        (follow-up failed: no next point)" $text] \
        [file exists [file join $scratch follow third deck.log]]
} {1 1}
test first_chains {
    lmap job [char::first_chains {{kind a} {kind b then x} {kind c} {kind d then y}}] {
        dict get $job kind
    }
} {b d a c}

test workers_given {pool::workers 2} 2
test workers_zero {message {pool::workers 0}} \
    "pool: worker count must be a positive integer, not '0'"
test workers_machine {expr {[pool::workers ""] >= 1}} 1
test main_usage {string range [message {char::main {-corner tt}}] 0 33} \
    "usage: tclsh char/char.tcl -corner"

set limits [write_file limits.toml \
    "kind = \"cells\"\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.2\ntemp = 25\n"]
set arguments [list -corner tt -header [write_file header.spice $header_text] \
                   -limits $limits -out [file join $scratch out.lib] \
                   -run [file join $scratch run] -jobs 1]

test main_unknown_corner {
    message {char::main [concat [lreplace $arguments 1 1 nokit_corner] fuv_inv_2]}
} "char: no corner nokit_corner in SCRATCH/limits.toml"
test main_missing_netlist {
    message {char::main [concat $arguments \
        [list -netlist [file join $scratch {{cell}.spice}] fuv_inv_2]]}
} "char: no readable netlist SCRATCH/fuv_inv_2.spice"
test main_missing_card {
    message {char::main [concat $arguments \
        [list -card [file join $scratch {{cell}.card.tcl}] fuv_inv_2]]}
} "card: no readable file SCRATCH/fuv_inv_2.card.tcl"
test main_garbled_card {
    write_file fuv_inv_2.card.tcl "cell fuv_inv_2 \"x\"\nsites 5\npin Y output\nfunction Y \"!A&\"\n"
    message {char::main [concat $arguments \
        [list -card [file join $scratch {{cell}.card.tcl}] fuv_inv_2]]}
} "card: SCRATCH/fuv_inv_2.card.tcl: card: function '!A&' ends early"
test main_garbled_netlist {
    write_file fuv_inv_2.spice ".subckt fuv_inv_2\n.ends\n"
    message {char::main [concat $arguments \
        [list -netlist [file join $scratch {{cell}.spice}] fuv_inv_2]]}
} "char: SCRATCH/fuv_inv_2.spice: subcircuit fuv_inv_2 has no ports"
test main_garbled_limits {
    set bad [write_file bad.toml "\[\[corner\]\nname = tt\n"]
    string match "toml: SCRATCH/bad.toml: *" [message {char::main [concat [lreplace $arguments 5 5 $bad] fuv_inv_2]}]
} 1
