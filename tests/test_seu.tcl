# ============================================================================
# test_seu.tcl    strike benches of the voted triple
# ============================================================================

source [file join $root benches seu.tcl]

set netlist_text [join {
    "* two cells"
    ".subckt fuv_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
    "X0 s clkn sfb VSS sg13_lv_nmos w=0.42u l=0.13u"
    "X1 sfb s_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u"
    ".ends"
    ".subckt fuv_tfilt_1 Y A VDD VSS"
    "X0 guard A pulldown VSS sg13_lv_nmos w=0.35u l=0.13u"
    ".ends"
} \n]
set netlist [write_file cells.spice $netlist_text]

# ----------------------------------------------------------------------------
# Cases and levels
# ----------------------------------------------------------------------------

test case_count {llength [seu::cases]} 56
test case_first_last {list [lindex [seu::cases] 0] [lindex [seu::cases] end]} \
    {{fuv_dfrbp_1 m 0 high} {fuv_tfilt_1 guard 1 before}}
test case_times {lsort -unique [lmap case [seu::cases] {lindex $case 3}]} {before edge high low}
test case_times_guard {
    llength [lsearch -all -exact [lmap case [seu::cases] {lrange $case 1 2}] {guard 0}]
} 4

# The slave stores Q and the master stores Q after the edge, each with its
# complement, and guard is the complement of the filter's output.
test levels_stored_one {lmap node {m m_n mfb s s_n sfb guard} {seu::level $node 1}} \
    {0 1 0 1 0 1 0}
test levels_stored_zero {lmap node {m m_n mfb s s_n sfb guard} {seu::level $node 0}} \
    {1 0 1 0 1 0 1}
test level_unknown_node {failure seu::level qb 1} {seu: no storage node qb}
test level_bad_value {failure seu::level s 2} {seu: stored value 2 is not 0 or 1}

# Hand values for a 4.0 ns period. The before strike is 0.5 ns ahead of
# the next edge.
test offsets {lmap time {high low edge before} {seu::offset $time}} {1.0 3.0 0.05 3.5}
test offset_unknown {failure seu::offset late} {seu: no strike time late}
test describe_before {seu::describe {fuv_tfilt_1 guard 1 before}} \
    {fuv_tfilt_1 guard, stored 1, 500 ps before the next edge}

# ----------------------------------------------------------------------------
# Struck subcircuit
# ----------------------------------------------------------------------------

# 100 fC over a 200 ps fall and a 20 ps rise: 100e-15 / 180e-12 A.
test struck_discharge {
    lrange [split [seu::struck $netlist_text fuv_dfrbp_1 sfb 1 1.5 100] \n] end-1 end
} {{Istrike sfb VSS EXP(0 0.000555556 1.5n 20p 1.5n 200p)} .ends}
test struck_charge {
    lindex [split [seu::struck $netlist_text fuv_dfrbp_1 s 0 1.5 50] \n] end-1
} {Istrike VDD s EXP(0 0.000277778 1.5n 20p 1.5n 200p)}
test struck_renamed {
    lindex [split [seu::struck $netlist_text fuv_tfilt_1 guard 0 1.5 100] \n] 0
} {.subckt fuv_tfilt_1_struck Y A VDD VSS}
test struck_no_node {failure seu::struck $netlist_text fuv_tfilt_1 sfb 1 1.5 100} \
    {seu: subcircuit fuv_tfilt_1 has no node sfb}
test struck_no_cell {failure seu::struck $netlist_text fuv_maj3_1 Y 1 1.5 100} \
    {seu: the netlist has no subcircuit fuv_maj3_1}
test struck_no_ends {
    failure seu::struck [string map {".ends\n.subckt" "\n.subckt"} $netlist_text] fuv_dfrbp_1 s 1 1.5 100
} {seu: subcircuit fuv_dfrbp_1 has no .ends}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc deck_lines {value struck {case {fuv_dfrbp_1 s 1 high}}} {
    global netlist
    split [seu::deck case header.spice $netlist 1.2 $value $struck \
               [lreplace $case 2 2 $value] 1.5] \n
}

test deck_load {lsearch -inline -glob [deck_lines 1 a] "Cload *"} \
    "Cload Y 0 [lindex [char::datasheet_point ps fF] 1]f"

# A stored 1 is upset when the output falls, a stored 0 when it rises.
test deck_extreme_one {lsearch -inline -glob [deck_lines 1 a] "meas tran y_extreme*"} \
    {meas tran y_extreme min v(y) from=1.5n to=5.5n}
test deck_extreme_zero {lsearch -inline -glob [deck_lines 0 a] "meas tran y_extreme*"} \
    {meas tran y_extreme max v(y) from=1.5n to=5.5n}
test deck_before_two_steps {lsearch -inline -glob [deck_lines 1 a] "meas tran node_before*"} \
    {meas tran node_before find v(xflop_a.s) at=1.46n}

test deck_triple_copies {
    lsearch -all -inline -regexp [deck_lines 1 a] {^Xflop_|^Xfilt_}
} [list \
    {Xfilt_a d_a D VDD VSS fuv_tfilt_1} \
    {Xflop_a q_a q_n_a clk_a d_a reset_b_a VDD VSS fuv_dfrbp_1_struck} \
    {Xfilt_b d_b D VDD VSS fuv_tfilt_1} \
    {Xflop_b q_b q_n_b clk_b d_b reset_b_b VDD VSS fuv_dfrbp_1} \
    {Xfilt_c d_c D VDD VSS fuv_tfilt_1} \
    {Xflop_c q_c q_n_c clk_c d_c reset_b_c VDD VSS fuv_dfrbp_1}]
test deck_double_filter {
    lsearch -all -inline -regexp [deck_lines 0 {a b} {fuv_tfilt_1 guard 0 low}] {^Xfilt_}
} [list {Xfilt_a d_a D VDD VSS fuv_tfilt_1_struck} {Xfilt_b d_b D VDD VSS fuv_tfilt_1_struck} \
       {Xfilt_c d_c D VDD VSS fuv_tfilt_1}]
test deck_double_reads {
    llength [lsearch -all -inline -glob [deck_lines 1 {a b}] "meas tran q_*"]
} 4
test deck_voter {lsearch -inline -glob [deck_lines 1 a] "Xvote*"} {Xvote Y q_a q_b q_c VDD VSS fuv_maj3_1}
test deck_initial_state {lsearch -inline -glob [deck_lines 0 a] ".ic v(xflop_b*"} \
    {.ic v(xflop_b.m)=1.2 v(xflop_b.m_n)=0 v(xflop_b.mfb)=1.2 v(xflop_b.s)=0 v(xflop_b.s_n)=1.2 v(xflop_b.sfb)=0 v(xfilt_b.guard)=1.2}

test deck_missing_netlist {
    failure seu::deck case header.spice [file join $scratch none.spice] 1.2 1 a \
        {fuv_dfrbp_1 s 1 high} 1.5
} "seu: cannot read netlist [file join $scratch none.spice]"

# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

test flipped_one_just_below {seu::flipped 1 0.599 1.2} 1
test flipped_one_just_above {seu::flipped 1 0.601 1.2} 0
test flipped_zero_just_above {seu::flipped 0 0.601 1.2} 1
test flipped_zero_just_below {seu::flipped 0 0.599 1.2} 0

proc output {node y_before y_extreme q_before q_extreme} {
    return "node_before = $node\ny_before = $y_before\ny_extreme = $y_extreme\nq_a_before = $q_before\nq_a_extreme = $q_extreme\n"
}

test outcome_copy_only {
    seu::outcome [output 1.2 1.2 1.19 1.2 0.02] {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {voted 0 a 1}
test outcome_voted {
    seu::outcome [output 0.0 0.0 1.1 0.0 1.15] {fuv_dfrbp_1 s 0 high} a 1.2 deck
} {voted 1 a 1}
test outcome_no_measure {
    failure seu::outcome "node_before = 1.2\ny_before = 1.2\nq_a_before = 1.2\nq_a_extreme = 0.1\n" \
        {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {seu: deck printed no y_extreme}
test outcome_empty {
    failure seu::outcome "" {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {seu: deck printed no node_before}

# The node must be within 0.12 V of its rail at 1.2 V.
test level_just_inside {
    seu::outcome [output 1.081 1.2 1.2 1.2 1.2] {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {voted 0 a 0}
test level_just_outside {
    failure seu::outcome [output 1.079 1.2 1.2 1.2 1.2] {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {seu: deck: node s is at 1.079 V before the strike, not at level 1}
test level_copy_not_stored {
    failure seu::outcome [output 1.2 1.2 1.2 0.3 0.3] {fuv_dfrbp_1 s 1 high} a 1.2 deck
} {seu: deck: Q of copy a is at 0.3 V before the strike, not at level 1}

set outcomes {
    {{fuv_dfrbp_1 s 1 high} {voted 0 a 1 b 1}}
    {{fuv_dfrbp_1 m 0 low}  {voted 1 a 0 b 1}}
    {{fuv_tfilt_1 guard 1 edge} {voted 0 a 0 b 0}}
}
test counts_forward {seu::counts $outcomes} {cases 3 voted 1 copy_a 1 copy_b 2}
test counts_reversed {seu::counts [lreverse $outcomes]} {cases 3 voted 1 copy_a 1 copy_b 2}
test counts_none {seu::counts {}} {cases 0 voted 0 copy_a 0 copy_b 0}

test main_usage {failure seu::main {single}} {seu: usage: tclsh benches/seu.tcl triple|double}
test main_outside_signoff {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set message [failure seu::main {triple}]
    array set env $saved
    set message
} {seu: SIGNOFF_DIR is not set; run this bench from signoff}

# ----------------------------------------------------------------------------
# Second source: a lone flip-flop against copy A of the triple
# ----------------------------------------------------------------------------

proc built {path} {
    global root
    return [need [file join $root build $path]]
}

# The four cells of the triple as signoff extracts them, at tt.
proc cells {} {
    set text ""
    foreach cell {fuv_inv_2 fuv_tfilt_1 fuv_dfrbp_1 fuv_maj3_1} {
        append text [read_file [built extracted/$cell.spice]] \n
    }
    return [write_file triple_cells.spice $text]
}

proc header {} {
    return [file normalize [built char/tt/header.spice]]
}

set second_case {fuv_dfrbp_1 s 1 high}
set vdd_tt 1.2

proc triple_edge {} {
    global scratch vdd_tt
    seu::edge [file join $scratch edge] [header] [cells] $vdd_tt
}

# Copy A's outcome in the triple at a charge, fC.
proc triple_flips {charge} {
    global scratch second_case vdd_tt
    lassign $second_case cell node value time
    set folder [file join $scratch triple_[string map {. _} $charge]]
    file mkdir $folder
    set start [expr {[once triple_edge] + [seu::offset $time]}]
    text::save [file join $folder strike.sp] \
        [seu::deck triple [header] [cells] $vdd_tt $value a $second_case $start $charge]
    set result [seu::outcome [ngspice::run $folder strike.sp] $second_case a $vdd_tt strike.sp]
    dict get $result a
}

# The lone flip-flop's outcome at a charge, fC, struck at the same time
# after its own clock edge, which is that of the ideal clock.
proc lone_flips {charge} {
    global scratch second_case vdd_tt
    lassign $second_case cell node value time
    set folder [file join $scratch lone_[string map {. _} $charge]]
    file mkdir $folder
    set edge [expr {$seu::first_edge + $seu::transition / 2.0}]
    set start [expr {$edge + [seu::offset $time]}]
    text::save [file join $folder strike.sp] \
        [seu::lone_deck lone [header] [cells] $vdd_tt $second_case $start $charge]
    set figures [ngspice::figures [ngspice::run $folder strike.sp]]
    seu::check_level "node $node" [seu::level $node $value] \
        [seu::figure $figures node_before strike.sp] $vdd_tt strike.sp
    seu::check_level "Q" $value [seu::figure $figures q_a_before strike.sp] $vdd_tt strike.sp
    seu::flipped $value [seu::figure $figures q_a_extreme strike.sp] $vdd_tt
}

# Five halvings between no charge and the bench's 100 fC.
proc lone_threshold {} {
    set lower 0.0
    set upper $seu::charge_fc
    if {[lone_flips $lower] || ![lone_flips $upper]} {
        error "the lone flip-flop does not bracket its threshold"
    }
    for {set step 0} {$step < 5} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[lone_flips $middle]} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [list $lower $upper]
}

test second_source_full_charge {
    list [once lone_flips $seu::charge_fc] [once triple_flips $seu::charge_fc]
} {1 1}
test second_source_below_threshold {
    lassign [once lone_threshold] lower upper
    list [expr {$upper - $lower <= $seu::charge_fc / 32.0}] [lone_flips $lower] [triple_flips $lower]
} {1 0 0}

# A strike after the end of the run leaves its measures empty, and the
# run fails.
test deck_without_measure {
    global scratch vdd_tt second_case
    set folder [file join $scratch late]
    file mkdir $folder
    text::save [file join $folder strike.sp] \
        [seu::deck late [header] [cells] $vdd_tt 1 a $second_case 9.0]
    string match "ngspice: strike.sp*" [failure ngspice::run $folder strike.sp]
} 1
