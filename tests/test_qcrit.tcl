# ============================================================================
# test_qcrit.tcl    critical charge bench of the lone cells
# ============================================================================

source [file join $root benches qcrit.tcl]

set netlist_text [join {
    "* two cells"
    ".subckt fuv_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS"
    "X0 m_n m VSS VSS sg13_lv_nmos w=0.70u l=0.13u"
    "X1 s clkn sfb VSS sg13_lv_nmos w=0.42u l=0.13u"
    "X2 mfb m_n VDD VDD sg13_lv_pmos w=0.42u l=0.13u"
    "X3 s_n s VDD VDD sg13_lv_pmos w=0.42u l=0.13u"
    ".ends"
    ".subckt fuv_tfilt_1 Y A VDD VSS"
    "X0 guard A pulldown VSS sg13_lv_nmos w=0.35u l=0.13u"
    ".ends"
} \n]
set netlist [write_file cells.spice $netlist_text]

proc built {path} {
    global root
    return [need [file join $root build $path]]
}

proc kit_text {} {
    read_file [built extracted/sg13g2_dfrbp_1.spice]
}

# ----------------------------------------------------------------------------
# Kit latch nodes
# ----------------------------------------------------------------------------

# By reading the kit's schematic: clkneg and clkpos buffer CLK, net6 is
# the master node behind the input gate, net4 its inverter's output, net5
# the slave node and net2 the output of the nand of net5 and RESET_B.
test kit_nodes_extracted {qcrit::kit_nodes [kit_text] sg13g2_dfrbp_1} \
    {master net6 master_n net4 slave net5 slave_n net2}

# The same transistors under other net names give the renamed nodes, so
# the names play no part.
test kit_nodes_renamed {
    set renamed [regsub -all {\mnet([0-9]+)\M} [kit_text] {n\1_x}]
    set renamed [string map {clkneg cn clkpos cp} $renamed]
    qcrit::kit_nodes $renamed sg13g2_dfrbp_1
} {master n6_x master_n n4_x slave n5_x slave_n n2_x}

# fuv_dfrbp_1 closes its loops through pass gates, so it has two gates
# of each kind and the kit's topology does not fit it.
test kit_nodes_own_flop {
    failure qcrit::kit_nodes [read_file [built extracted/fuv_dfrbp_1.spice]] fuv_dfrbp_1
} {qcrit: 2 candidates for the master's input gate of fuv_dfrbp_1 (d_n m, s sfb), not one}

# Without the slave's clocked pull-up and pull-down stacks, nothing feeds
# back onto net5.
test kit_nodes_no_slave_loop {
    set lines [lsearch -all -inline -not -regexp [split [kit_text] \n] {^X\S+ net5 clkneg net12 |^X\S+ net3 clkpos net5 }]
    failure qcrit::kit_nodes [join $lines \n] sg13g2_dfrbp_1
} {qcrit: 0 candidates for the slave's complement node of sg13g2_dfrbp_1 (), not one}
test kit_nodes_no_clock {
    failure qcrit::kit_nodes [string map {" CLK VSS VSS " " CK VSS VSS "} [kit_text]] sg13g2_dfrbp_1
} {qcrit: 0 candidates for the inverted clock of sg13g2_dfrbp_1 (), not one}
test kit_nodes_missing_cell {failure qcrit::kit_nodes $netlist_text sg13g2_dfrbp_1} \
    {seu: the netlist has no subcircuit sg13g2_dfrbp_1}

test transistors_unknown_model {
    failure qcrit::transistors {{.subckt a} {X0 a b c d sg13_hv_nmos w=1u} .ends}
} {qcrit: unknown device model sg13_hv_nmos in 'X0 a b c d sg13_hv_nmos w=1u'}
test transistors_short_line {
    failure qcrit::transistors {{.subckt a} {X0 a b c} .ends}
} {qcrit: cannot read the device line 'X0 a b c'}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc all_cases {} {
    qcrit::cases [kit_text]
}

test case_counts {
    lmap cell {fuv_dfrbp_1 sg13g2_dfrbp_1 fuv_tfilt_1} {
        llength [lsearch -all -exact [lmap case [all_cases] {dict get $case cell}] $cell]
    }
} {12 8 2}
test case_phases {
    lsort -unique [lmap case [all_cases] {list [dict get $case cell] [dict get $case node] [dict get $case phase]}]
} [list {fuv_dfrbp_1 m high} {fuv_dfrbp_1 m_n high} {fuv_dfrbp_1 mfb high} \
       {fuv_dfrbp_1 s low} {fuv_dfrbp_1 s_n low} {fuv_dfrbp_1 sfb low} \
       {fuv_tfilt_1 guard steady} \
       {sg13g2_dfrbp_1 net2 low} {sg13g2_dfrbp_1 net4 high} \
       {sg13g2_dfrbp_1 net5 low} {sg13g2_dfrbp_1 net6 high}]
test describe_kit {qcrit::describe [lindex [all_cases] 13]} \
    {sg13g2_dfrbp_1 net4 (master_n), stored 0, CLK high}
test describe_filter {qcrit::describe [lindex [all_cases] end]} \
    {fuv_tfilt_1 guard, stored 1, A steady}

# ----------------------------------------------------------------------------
# Times and sources
# ----------------------------------------------------------------------------

# Edge at 0.3 ns with 50 ps ramps, 1.0 ns holds and 3.0 ns after the strike.
test strike_times {lmap phase {high low steady} {qcrit::strike_time $phase}} {1.35 2.4 1.35}
test stop_times {lmap phase {high low steady} {qcrit::stop_time $phase}} {4.35 5.4 4.35}
test strike_time_unknown {failure qcrit::strike_time late} {qcrit: no holding phase late}

test sources_high {lsearch -inline -glob [qcrit::sources fuv_dfrbp_1 1 high] "Vclk*"} \
    {Vclk  CLK     0 PWL(0 0 0.3n 0 0.35n {vdd})}
test sources_low {lsearch -inline -glob [qcrit::sources sg13g2_dfrbp_1 0 low] "Vclk*"} \
    {Vclk  CLK     0 PWL(0 0 0.3n 0 0.35n {vdd} 1.35n {vdd} 1.4n 0)}
test sources_data {lsearch -inline -glob [qcrit::sources fuv_dfrbp_1 0 low] "Vd *"} \
    {Vd    D       0 0}
test sources_filter {lrange [qcrit::sources fuv_tfilt_1 1 steady] 2 end} \
    {{Va    A       0 {vdd}}}

test instance_pins {qcrit::instance $netlist_text fuv_tfilt_1 fuv_tfilt_1_struck} \
    {Xdut Y A VDD VSS fuv_tfilt_1_struck}
test instance_unknown_pin {
    failure qcrit::instance [string map {"Y A VDD" "Y A SET VDD"} $netlist_text] fuv_tfilt_1 x
} {qcrit: fuv_tfilt_1 has an unknown pin SET}
test loads_flop {qcrit::loads fuv_dfrbp_1} [list \
    "CQ     Q       0 [lindex [char::datasheet_point ps fF] 1]f" \
    "CQ_N   Q_N     0 [lindex [char::datasheet_point ps fF] 1]f"]

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc case {node value phase level {cell fuv_dfrbp_1}} {
    dict create cell $cell node $node role $node value $value phase $phase level $level
}

proc strike_lines {args} {
    global netlist
    split [qcrit::strike_deck header.spice $netlist [case {*}$args] 31.6] \n
}

# A node at 1 is discharged, one at 0 charged, 31.6 fC over 180 ps.
test strike_discharge {lsearch -inline -glob [strike_lines s 1 low 1] "Istrike*"} \
    {Istrike s VSS EXP(0 0.000175556 2.4n 20p 2.4n 200p)}
test strike_charge {lsearch -inline -glob [strike_lines m 1 high 0] "Istrike*"} \
    {Istrike VDD m EXP(0 0.000175556 1.35n 20p 1.35n 200p)}
test strike_reads_latch {lsearch -all -inline -glob [strike_lines m 1 high 0] "meas *"} \
    {{meas tran node_before find v(xdut.m) at=1.31n} {meas tran node_end find v(xdut.m) at=4.35n}}
test strike_reads_filter {
    lsearch -all -inline -glob [strike_lines guard 1 steady 0 fuv_tfilt_1] "meas *"
} [list {meas tran node_before find v(xdut.guard) at=1.31n} {meas tran y_before find v(Y) at=1.31n} \
       {meas tran y_extreme min v(Y) from=1.35n to=4.35n}]
test strike_run {lsearch -inline -glob [strike_lines s 0 low 0] "tran *"} {tran 1p 5.4n 0 20p}
test strike_missing_node {failure strike_lines qb 1 low 0} \
    {seu: subcircuit fuv_dfrbp_1 has no node qb}
test strike_missing_netlist {
    failure qcrit::strike_deck header.spice [file join $scratch none.spice] [case s 1 low 1] 10
} "qcrit: cannot read netlist [file join $scratch none.spice]"

test level_reads {
    lsearch -all -inline -glob [split [qcrit::level_deck header.spice $netlist fuv_dfrbp_1 1 high {m m_n}] \n] "meas *"
} [list {meas tran m_before find v(xdut.m) at=1.31n} {meas tran m_end find v(xdut.m) at=4.35n} \
       {meas tran m_n_before find v(xdut.m_n) at=1.31n} {meas tran m_n_end find v(xdut.m_n) at=4.35n}]

# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

# Within 10 % of a 1.2 V supply: 0.12 V of either rail.
test level_low_inside  {qcrit::level 0.1199 1.2 v} 0
test level_high_inside {qcrit::level 1.0801 1.2 v} 1
test level_low_past    {failure qcrit::level 0.1201 1.2 v} {qcrit: v is at 0.1201 V, at neither rail}
test level_high_past   {failure qcrit::level 1.0799 1.2 v} {qcrit: v is at 1.0799 V, at neither rail}
test level_garbled     {failure qcrit::level 1.2x 1.2 v} {qcrit: v is '1.2x', not a voltage}

test levels_read {qcrit::levels "m_before = 0.001\nm_end = 0.0\ns_before = 1.19\ns_end = 1.2\n" {m s} 1.2 d} \
    {m 0 s 1}
test levels_moved {failure qcrit::levels "m_before = 0.001\nm_end = 1.2\n" {m} 1.2 d} \
    {qcrit: d: m moves from 0 to 1 with no strike}
test levels_missing {failure qcrit::levels "m_before = 0.001\n" {m} 1.2 d} {seu: d printed no m_end}

proc latch_output {before end} {
    return "node_before = $before\nnode_end = $end\n"
}

test flipped_latch {qcrit::flipped [latch_output 1.2 0.01] [case s 1 low 1] 1.2 d} 1
test held_latch {qcrit::flipped [latch_output 1.2 1.19] [case s 1 low 1] 1.2 d} 0
test flipped_latch_up {qcrit::flipped [latch_output 0.0 1.2] [case m 1 high 0] 1.2 d} 1
test undecided_latch {failure qcrit::flipped [latch_output 1.2 0.6] [case s 1 low 1] 1.2 d} \
    {qcrit: d: s at the end is at 0.6 V, at neither rail}
test latch_wrong_before {failure qcrit::flipped [latch_output 0.0 0.0] [case s 1 low 1] 1.2 d} \
    {qcrit: d: s is at level 0 before the strike, not 1}
test latch_garbled {failure qcrit::flipped "node_before = 1.2\nnode_end = 0.0.1\n" [case s 1 low 1] 1.2 d} \
    {seu: d printed no node_end}
test latch_missing_output {failure qcrit::flipped "" [case s 1 low 1] 1.2 d} \
    {seu: d printed no node_before}

proc filter_output {y_before y_extreme} {
    return "node_before = 0.0\ny_before = $y_before\ny_extreme = $y_extreme\n"
}

# guard sits at 0 under a stored 1, and Y must not fall through 0.6 V.
test filter_flipped {qcrit::flipped [filter_output 1.2 0.599] [case guard 1 steady 0 fuv_tfilt_1] 1.2 d} 1
test filter_held {qcrit::flipped [filter_output 1.2 0.601] [case guard 1 steady 0 fuv_tfilt_1] 1.2 d} 0
test filter_wrong_y {
    failure qcrit::flipped [filter_output 0.0 0.0] [case guard 1 steady 0 fuv_tfilt_1] 1.2 d
} {qcrit: d: Y is at level 0 before the strike, not 1}

test middle_geometric {format %.4f [qcrit::middle 1.0 1000.0]} 31.6228

test bracket_in_order {qcrit::bracket {{1.0 0} {1000.0 1} {31.6 1} {5.6 0}}} {5.6 31.6}
test bracket_other_order {qcrit::bracket {{31.6 1} {5.6 0} {1000.0 1} {1.0 0}}} {5.6 31.6}
test bracket_pending {failure qcrit::bracket {{1.0 0} {1000.0 pending}}} \
    {qcrit: a trial at 1000.0 fC has no outcome}
test bracket_all_held {failure qcrit::bracket {{1.0 0} {1000.0 0}}} \
    {qcrit: the trials do not bracket the case}
test bracket_crossed {failure qcrit::bracket {{1.0 0} {10.0 1} {20.0 0}}} \
    {qcrit: held at 20.0 fC but flipped at 10.0 fC}

proc result {cell value} {
    dict create cell $cell qcrit_fc $value
}

test least_first_lower {
    qcrit::least [list [result fuv_dfrbp_1 17.9] [result sg13g2_dfrbp_1 12.0] [result fuv_dfrbp_1 22.3]] fuv_dfrbp_1
} 17.9
test least_second_lower {
    qcrit::least [list [result fuv_dfrbp_1 22.3] [result sg13g2_dfrbp_1 12.0] [result fuv_dfrbp_1 17.9]] fuv_dfrbp_1
} 17.9
test least_none {failure qcrit::least [list [result fuv_dfrbp_1 22.3]] fuv_tfilt_1} \
    {qcrit: no result of fuv_tfilt_1}
test ratio_above {qcrit::ratio 20.0 10.0} 2.0
test ratio_below {qcrit::ratio 10.0 20.0} 0.5
test ratio_zero {failure qcrit::ratio 10.0 0} {qcrit: cannot divide by '0'}

# ----------------------------------------------------------------------------
# Bench environment
# ----------------------------------------------------------------------------

proc main_with {values} {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $values
    set message [failure qcrit::main {}]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    return $message
}

test main_usage {failure qcrit::main {tt}} {qcrit: usage: tclsh benches/qcrit.tcl}
test main_outside_signoff {main_with {}} {qcrit: SIGNOFF_DIR is not set; run this bench from signoff}
test main_garbled_supply {
    main_with [list SIGNOFF_DIR $scratch SIGNOFF_HEADER h SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.2V]
} {qcrit: SIGNOFF_VDD is '1.2V', not a supply}
test main_missing_netlist {
    main_with [list SIGNOFF_DIR $scratch SIGNOFF_HEADER h \
                   SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_VDD 1.2]
} "qcrit: cannot read netlist [file join $scratch none.spice]"

# ----------------------------------------------------------------------------
# Bisection walk
# ----------------------------------------------------------------------------

# Runs one case's chain of follow-ups on made-up outputs, in which the
# node flips from threshold fC up, and returns the trial charges and the
# bracket.
proc walk {threshold {order {0 1}}} {
    global scratch netlist
    set case [case s 1 low 1]
    set folder [file join $scratch walk_$threshold]
    set qcrit::searches [dict create 0 [dict create case $case folder $folder \
        header header.spice netlist $netlist vdd 1.2 trials {}]]
    set ends [list [qcrit::trial_job 0 $qcrit::low_fc] [qcrit::trial_job 0 $qcrit::high_fc]]
    set queue {}
    foreach index $order {
        set queue [qcrit::after_trial [lindex $ends $index] [walk_output [lindex $ends $index] $threshold]]
    }
    while {[llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [qcrit::after_trial $job [walk_output $job $threshold]]
    }
    set trials [dict get $qcrit::searches 0 trials]
    list [llength $trials] [qcrit::bracket $trials]
}

proc walk_output {job threshold} {
    latch_output 1.2 [expr {[dict get $job charge] >= $threshold ? 0.0 : 1.2}]
}

test walk_ten_trials {
    lassign [walk 17.9] count bracket
    lassign $bracket low high
    list $count [expr {$low < 17.9 && $high >= 17.9 && $high / $low < 1.028}]
} {10 1}
test walk_ends_other_order {
    lassign [walk 17.9 {1 0}] count bracket
    format %.4g [lindex $bracket 1]
} 17.94
test walk_flips_at_least {failure walk 0.5} \
    {qcrit: fuv_dfrbp_1 s, stored 1, CLK low flips at 1 fC, the least charge tried}
test walk_held_at_greatest {failure walk 2000.0} \
    {qcrit: fuv_dfrbp_1 s, stored 1, CLK low is not upset at 1000 fC, the greatest charge tried}

# ----------------------------------------------------------------------------
# Second source: charge balance at tt
# ----------------------------------------------------------------------------

# A strike I0 exp(-t / tf) against a constant restoring current Ir leaves
# the node its greatest excursion when the two are equal, at
# t = tf ln(I0 / Ir). The node is upset when that excursion is the swing
# to half the supply:
#   I0 tf - Ir tf (1 + ln(I0 / Ir)) = C Vsw,   Q = I0 (tf - tr)
# The left side grows with I0 above Ir, so I0 is found by bisection.
proc balance_fc {capacitance restoring vdd} {
    set fall [expr {$seu::fall_ps * 1e-12}]
    set rise [expr {$seu::rise_ps * 1e-12}]
    set swing [expr {$capacitance * $vdd / 2.0}]
    set low $restoring
    set high [expr {$restoring + 10.0 * $swing / $fall}]
    for {set step 0} {$step < 100} {incr step} {
        set current [expr {($low + $high) / 2.0}]
        set excess [expr {$current * $fall
                          - $restoring * $fall * (1.0 + log($current / $restoring)) - $swing}]
        if {$excess > 0} {
            set high $current
        } else {
            set low $current
        }
    }
    return [expr {$low * ($fall - $rise) * 1e15}]
}

# Hand values: I0 = 2 Ir gives 2 - 1 - ln 2 = 0.30685 of Ir tf. With
# Ir = 50 uA and tf = 200 ps that is 3.0685 fC, or C = 5.1142 fF at 1.2 V,
# and Q = 100 uA x 180 ps = 18 fC. With almost no Ir the whole swing
# charge is needed: 3 fF x 0.6 V x 180 / 200 = 1.62 fC.
test balance_hand {format %.3f [balance_fc 5.11417e-15 50e-6 1.2]} 18.000
test balance_no_restoring {format %.3f [balance_fc 3e-15 1e-12 1.2]} 1.620

proc header {} {
    return [file normalize [built char/tt/header.spice]]
}

proc flop_netlist {} {
    return [built extracted/fuv_dfrbp_1.spice]
}

set vdd_tt 1.2

# The node and its partner with their levels from one unstruck run.
proc second_cases {node partner value phase} {
    global scratch vdd_tt
    set cases [list [case $node $value $phase ""] [case $partner $value $phase ""]]
    qcrit::with_levels [file join $scratch second_${node}_$value] [header] [flop_netlist] \
        $vdd_tt [lmap case $cases {dict remove $case level}] 2
}

# The bench's own bisection of the node alone.
proc bisected {node partner value phase} {
    global scratch vdd_tt
    set case [lindex [once second_cases $node $partner $value $phase] 0]
    set results [qcrit::search [file join $scratch bisect_${node}_$value] [header] [flop_netlist] \
                     $vdd_tt [list $case] 2]
    dict get [lindex $results 0] qcrit_fc
}

# Total capacitance of the node: the diagonal capacitances of every
# transistor terminal on it (cdd and cjd at a drain, cgg at a gate, css
# and cjs at a source), at the held state that ends the unstruck run, and
# every extracted wiring capacitance on it.
proc capacitance {node partner value phase} {
    global scratch
    set case [lindex [once second_cases $node $partner $value $phase] 0]
    set lines [seu::subckt [read_file [flop_netlist]] fuv_dfrbp_1]
    set wiring 0.0
    set reads {}
    foreach line [lrange $lines 1 end-1] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[regexp -nocase {^x} $line]} {
            lassign $words name drain gate source - model
            set device "@n.xdut.[string tolower $name].n$model"
            if {[llength [lsearch -all -exact [list $drain $gate $source] $node]] > 1} {
                error "$name has more than one terminal on $node"
            }
            foreach {terminal names} [list $drain {cdd cjd} $gate {cgg} $source {css cjs}] {
                if {$terminal eq $node} {
                    foreach name_read $names {
                        lappend reads ${name}_$name_read "$device\[$name_read\]"
                    }
                }
            }
        } elseif {[regexp -nocase {^c} $line] && $node in [lrange $words 1 2]} {
            set wiring [expr {$wiring + [lindex $words 3]}]
        }
    }
    set echoes [lmap {name read} $reads {string cat "echo \"$name = \$&$read\""}]
    set deck [qcrit::level_deck [header] [flop_netlist] fuv_dfrbp_1 $value $phase [list $node]]
    set deck [string map [list ".endc" "[join $echoes \n]\n.endc"] $deck]
    set folder [file join $scratch capacitance_${node}_$value]
    file mkdir $folder
    text::save [file join $folder held.sp] $deck
    set figures [ngspice::figures [ngspice::run $folder held.sp]]
    set total $wiring
    foreach {name -} $reads {
        set total [expr {$total + [seu::figure $figures $name held.sp]}]
    }
    return $total
}

# Restoring current: a DC operating point with the node pulled to half the
# supply and its partner held at its stored level, as it is while the
# strike acts and before the loop responds, CLK at the holding level.
proc restoring {node partner value phase} {
    global scratch
    set cases [once second_cases $node $partner $value $phase]
    set partner_level [dict get [lindex $cases 1] level]
    set lines [seu::subckt [read_file [flop_netlist]] fuv_dfrbp_1]
    set header_line [regsub {fuv_dfrbp_1} [lindex $lines 0] fuv_dfrbp_1_pulled]
    set level [expr {$value ? "{vdd}" : 0}]
    set clock [expr {$phase eq "high" ? "{vdd}" : 0}]
    set deck [join [list "* restoring current of $node" ".include [header]" \
        ".include [flop_netlist]" $header_line {*}[lrange $lines 1 end-1] \
        "Vpull $node VSS {vdd/2}" \
        "Vhold $partner VSS [expr {$partner_level ? "{vdd}" : 0}]" ".ends" \
        "Vdd VDD 0 {vdd}" "Vss VSS 0 0" "Vclk CLK 0 $clock" "Vrst RESET_B 0 {vdd}" \
        "Vd D 0 $level" "Xdut Q Q_N CLK D RESET_B VDD VSS fuv_dfrbp_1_pulled" \
        ".control" "set num_threads=1" "op" "echo \"current = \$&@v.xdut.vpull\[i\]\"" \
        ".endc" ".end" ""] \n]
    set folder [file join $scratch restoring_${node}_$value]
    file mkdir $folder
    text::save [file join $folder pulled.sp] $deck
    set figures [ngspice::figures [ngspice::run $folder pulled.sp]]
    return [expr {abs([seu::figure $figures current pulled.sp])}]
}

proc agreement {node partner value phase} {
    global vdd_tt
    set balance [balance_fc [once capacitance $node $partner $value $phase] \
                     [once restoring $node $partner $value $phase] $vdd_tt]
    set bisection [once bisected $node $partner $value $phase]
    if {abs($balance / $bisection - 1.0) <= 0.3} {
        return within
    }
    return [format "outside: balance %.3g fC, bisection %.4g fC" $balance $bisection]
}

# The weakest node of fuv_dfrbp_1, m storing 0 with CLK high, at tt:
# C = 3.00 fF and Ir = 38.5 uA, read from the runs below, give 12.8 fC
# against 17.9 fC from the bisection.
test second_source_capacitance {
    format %.2f [expr {[once capacitance m m_n 0 high] * 1e15}]
} 3.00
test second_source_restoring {
    format %.1f [expr {[once restoring m m_n 0 high] * 1e6}]
} 38.5
test second_source_weakest_node {agreement m m_n 0 high} within

# The slave node s storing 1: C = 6.45 fF and Ir = 38.5 uA give 16.4 fC
# against 24.1 fC.
miss second_source_slave_node \
    "the balance holds Ir constant and ignores the loop's own delay, so it reads low" \
    {agreement s s_n 1 low} within {outside: balance 16.4 fC, bisection 24.14 fC}
