# ============================================================================
# test_domino_timing.tcl    OpenSTA input checks of fuv_dmaj3_1
# ============================================================================

set cases [file join $root tests cases]

set report "max_delay/setup group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
domino/A (fuv_dmaj3_1)                  0.2333    0.2405   -0.0072 (VIOLATED)
domino/B (fuv_dmaj3_1)                  0.2333    0.2405   -0.0072 (VIOLATED)
domino/C (fuv_dmaj3_1)                  0.2333    0.2405   -0.0072 (VIOLATED)

min_delay/hold group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
domino/A (fuv_dmaj3_1)                  0.0385    0.2405    0.2020 (MET)
domino/B (fuv_dmaj3_1)                  0.0385    0.2405    0.2020 (MET)
domino/C (fuv_dmaj3_1)                  0.0385    0.2405    0.2020 (MET)

domino: end
"

# ----------------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------------

# Slack of every endpoint in one group (max_delay/setup or min_delay/hold)
# of report_checks -format end, by pin. The slack must agree with the
# required and actual times and with its MET or VIOLATED.
proc end_slacks {text group} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "$group group CLK"]
    if {$start < 0} {
        error "domino: no $group group in the report"
    }
    if {[lsearch -exact [lrange $lines [expr {$start + 1}] end] "$group group CLK"] >= 0} {
        error "domino: two $group groups in the report"
    }
    set header [lrange $lines [expr {$start + 1}] [expr {$start + 4}]]
    if {[llength $header] != 4 || [lindex $header 0] ne ""
        || ![regexp {^\s+Required\s+Actual$} [lindex $header 1]]
        || ![regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} [lindex $header 2]]
        || ![regexp {^-+$} [lindex $header 3]]} {
        error "domino: unparsed $group header"
    }

    set slacks [dict create]
    foreach line [lrange $lines [expr {$start + 5}] end] {
        if {$line eq ""} {
            break
        }
        if {![regexp {^(\S+) \(\w+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line \
                  -> pin required actual slack status]
            || ![string is double -strict $required] || ![string is double -strict $actual]
            || ![string is double -strict $slack]} {
            error "domino: unparsed line: $line"
        }
        set margin [expr {$group eq "max_delay/setup" ? $required - $actual : $actual - $required}]
        if {abs($margin - $slack) > 0.00015} {
            error "domino: slack $slack of $pin is not the difference of its times"
        }
        if {($status eq "MET" && $slack < 0) || ($status eq "VIOLATED" && $slack > 0)} {
            error "domino: slack $slack of $pin is marked $status"
        }
        if {[dict exists $slacks $pin]} {
            error "domino: $pin listed twice in the $group group"
        }
        dict set slacks $pin $slack
    }
    if {![dict size $slacks]} {
        error "domino: no endpoint in the $group group"
    }
    return $slacks
}

# Endpoints, sorted, and the least slack among them.
proc least {slacks} {
    set values [dict values $slacks]
    return [list [lsort [dict keys $slacks]] [format %.4f [tcl::mathfunc::min {*}$values]]]
}

test reader_setup {least [end_slacks $report max_delay/setup]} \
    {{domino/A domino/B domino/C} -0.0072}
test reader_hold {least [end_slacks $report min_delay/hold]} \
    {{domino/A domino/B domino/C} 0.2020}
test reader_least_first {
    least [end_slacks [string map {
        "0.2333    0.2405   -0.0072" "0.2300    0.2405   -0.0105"} $report] max_delay/setup]
} {{domino/A domino/B domino/C} -0.0105}
test reader_least_last {
    set text [string map {"domino/C (fuv_dmaj3_1)                  0.2333    0.2405   -0.0072"
                          "domino/C (fuv_dmaj3_1)                  0.2300    0.2405   -0.0105"} $report]
    least [end_slacks $text max_delay/setup]
} {{domino/A domino/B domino/C} -0.0105}
test reader_no_paths {
    failure end_slacks "No paths found.\n\nNo paths found.\n\ndomino: end\n" max_delay/setup
} {domino: no max_delay/setup group in the report}
test reader_empty {failure end_slacks "" min_delay/hold} \
    {domino: no min_delay/hold group in the report}
test reader_no_rows {
    set lines [split $report \n]
    failure end_slacks [join [lrange $lines 0 4] \n] max_delay/setup
} {domino: no endpoint in the max_delay/setup group}
test reader_garbled_slack {
    failure end_slacks [string map {"-0.0072 (VIOLATED)" "-0.00x2 (VIOLATED)"} $report] max_delay/setup
} {domino: unparsed line: domino/A (fuv_dmaj3_1)                  0.2333    0.2405   -0.00x2 (VIOLATED)}
test reader_garbled_header {
    failure end_slacks [string map {"Required    Actual" "Required"} $report] min_delay/hold
} {domino: unparsed min_delay/hold header}
test reader_wrong_sign {
    failure end_slacks [string map {"0.2333    0.2405   -0.0072 (VIOLATED)"
                                    "0.2405    0.2333    0.0072 (VIOLATED)"} $report] max_delay/setup
} {domino: slack 0.0072 of domino/A is marked VIOLATED}
test reader_wrong_difference {
    failure end_slacks [string map {"0.2020 (MET)" "0.2030 (MET)"} $report] min_delay/hold
} {domino: slack 0.2030 of domino/A is not the difference of its times}
test reader_repeated_pin {
    failure end_slacks [string map {"domino/B (fuv" "domino/A (fuv"} $report] max_delay/setup
} {domino: domino/A listed twice in the max_delay/setup group}
test reader_repeated_group {
    failure end_slacks "$report\n$report" max_delay/setup
} {domino: two max_delay/setup groups in the report}

# ----------------------------------------------------------------------------
# OpenSTA runs
# ----------------------------------------------------------------------------

# The committed typical Liberty without its own fuv_dmaj3_1, so that the
# hand-written cell is the only one that OpenSTA reads.
proc committed_others {} {
    global root
    set text [read_file [file join $root lib fuvote_tt.lib]]
    set start [string first "\n  cell (fuv_dmaj3_1) \{\n" $text]
    set end [string first "\n  \}\n" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "domino: lib/fuvote_tt.lib holds no whole fuv_dmaj3_1 group"
    }
    write_file committed_others.lib [string replace $text $start [expr {$end + 3}] "\n"]
}

# OpenSTA on one thread, with the committed Liberty for the flip-flops and
# the inverter and the hand-written one for the domino; its report or an
# error with the run's last line.
proc sta_report {design period zero_cycle {domino_liberty ""}} {
    global cases
    if {$domino_liberty eq ""} {
        set domino_liberty [file join $cases domino_timing.lib]
    }
    set liberty [list [once committed_others] $domino_liberty]
    set status [catch {exec env FUVOTE_DESIGN=$design \
        FUVOTE_NETLIST=[file join $cases $design.v] FUVOTE_LIBERTY=$liberty \
        FUVOTE_PERIOD=$period FUVOTE_ZERO_CYCLE=$zero_cycle \
        sta -no_init -exit -threads 1 [file join $cases domino_timing.tcl] 2>@1} output]
    set output [string map {"\nchild process exited abnormally" ""} $output]
    if {$status} {
        error "domino: OpenSTA failed: [lindex [split [string trim $output] \n] end]"
    }
    if {[lsearch -exact [split $output \n] "domino: end"] < 0} {
        error "domino: OpenSTA stopped early: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc checks {group args} {
    least [end_slacks [once sta_report {*}$args] $group]
}

# Demonstrator arrangement: the flip-flops on CLK, the domino on CLK
# through fuv_inv_2. The CLK slew of 0.0966 ns is on index_1 of both
# libraries, so only the load is interpolated:
#   Q falls 0.2380 + 0.0491 * (0.2890 - 0.2380) = 0.2405 ns after CLK
#     rises, into one domino input of 2.1 fF, with a 0.0220 ns slew
#   the inverter's Y rises 0.0347 + 0.0893 * (0.0827 - 0.0347) = 0.0390 ns
#     after CLK falls, into the domino's CLK of 3.0 fF, with a 0.0287 ns slew
#   the setup of a falling A at these slews, 0.0377 and 0.0584 of the way
#     from 0.01 to 0.3294 ns along index_1 and index_2:
#     0.0500 + 0.0377 * (0.0883 - 0.0500) - 0.0584 * (0.0500 - 0.0372) = 0.0507 ns
# The domino's CLK rises at T/2 + 0.0390 ns, so the setup slack is
# T/2 + 0.0390 - 0.0507 - 0.2405 = T/2 - 0.2522 ns, and the least period
# is 0.5044 ns. Periods of 0.49 and 0.52 ns give -0.0072 and +0.0078 ns.
test inverted_under_least_period {checks max_delay/setup domino_inverted 0.49 0} \
    {{domino/A domino/B domino/C} -0.0072}
test inverted_over_least_period {checks max_delay/setup domino_inverted 0.52 0} \
    {{domino/A domino/B domino/C} 0.0078}
test inverted_relaxed {checks max_delay/setup domino_inverted 10.0 0} \
    {{domino/A domino/B domino/C} 4.7478}

# The hold is taken at the edge that launches the inputs: the inverter's
# Y falls 0.0382 ns after CLK rises, the hold is 0.0003 ns, and Q falls
# 0.2405 - 0.0385 = 0.2020 ns later.
test inverted_hold {checks min_delay/hold domino_inverted 10.0 0} \
    {{domino/A domino/B domino/C} 0.2020}

# Same-edge arrangement with the zero-cycle exception: the setup of
# 0.0480 ns at the domino's CLK slew of 0.0966 ns is taken at the launch
# edge, so the slack is -0.0480 - 0.2405 = -0.2885 ns.
test same_edge_zero_cycle {checks max_delay/setup domino_same_edge 10.0 1} \
    {{domino/A domino/B domino/C} -0.2885}

# With -hold -1 the hold stays at the falling edge before the launch
# (5.0046 ns before the launch at 10.0 ns), so a fall inside evaluation is
# reported by the setup alone.
test same_edge_zero_cycle_hold {checks min_delay/hold domino_same_edge 10.0 1} \
    {{domino/A domino/B domino/C} 5.2359}

# Without the exception the setup goes to the next rising edge:
# 10.0 - 0.0480 - 0.2405 = 9.7115 ns.
miss same_edge_plain \
    "OpenSTA pairs the setup with the next rising edge, a period after the launch" \
    {
        set slack [lindex [checks max_delay/setup domino_same_edge 10.0 0] 1]
        expr {$slack < 0 ? "reported" : "slack $slack"}
    } reported {slack 9.7115}

# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

# Without the domino's checks the inputs end no path, and that must fail.
test committed_others_cells {
    regexp -all {\n  cell \(} [read_file [once committed_others]]
} 6
test run_without_checks {
    set pattern {      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : (?:setup_rising|hold_falling);\n        fall_constraint \(constraint_3x3\) \{[^\}]*\}\n      \}\n}
    set count [regsub -all $pattern [read_file [file join $cases domino_timing.lib]] "" text]
    list $count [failure end_slacks [sta_report domino_inverted 0.49 0 [write_file unchecked.lib $text]] \
                     max_delay/setup]
} {6 {domino: no max_delay/setup group in the report}}
test run_missing_liberty {
    failure sta_report domino_inverted 0.49 0 [file join $scratch none.lib]
} "domino: OpenSTA failed: Error: cannot read file [file join $scratch none.lib]."
test run_garbled_period {failure sta_report domino_inverted fast 0} \
    {domino: OpenSTA failed: Error 572: domino_timing.tcl line 1, period 'fast' is not a positive float.}
test run_missing_netlist {failure sta_report domino_none 0.49 0} \
    "domino: OpenSTA failed: Error: cannot read file [file join $cases domino_none.v]."
