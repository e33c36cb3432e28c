# ============================================================================
# test_timing.tcl    block timing, twin comparison and hand figures
# ============================================================================

source [file join $root block tmr8 timing.tcl]
source [file join $root block tmr8 compare.tcl]

set annotation "Found 4 unannotated drivers.
 VDD
 VSS
 flop_a_0/Q_N
 flop_b_0/Q_N
Found 0 partially unannotated drivers."

set supplies "Warning: There are 2 input ports missing set_input_delay.
  VDD
  VSS
Warning: There are 2 output ports missing set_output_delay.
  VDD
  VSS
Warning: There are 2 unconstrained endpoints.
  VDD
  VSS"

set power "Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           7.198767e-06 1.118591e-06 6.241944e-08 8.379777e-06  24.3%
------------------------------------------------------------------------
Total                1.523123e-05 1.911259e-05 1.185579e-07 3.446238e-05 100.0%
                            44.2%        55.5%         0.3%"

# ----------------------------------------------------------------------------
# OpenSTA report readers
# ----------------------------------------------------------------------------

test annotation_good {timing::unconnected $annotation} 2
test annotation_signal_net {
    failure timing::unconnected [string map {flop_b_0/Q_N vote_0/Y} $annotation]
} {timing: no parasitics for the net of vote_0/Y}
test annotation_partial {
    failure timing::unconnected [string map {"Found 0 partially" "Found 1 partially"} $annotation]
} {timing: partly annotated nets: Found 1 partially unannotated drivers.}
test annotation_garbled {
    failure timing::unconnected [string map {"Found 4 unannotated" "Found four unannotated"} $annotation]
} {timing: unparsed annotation report: Found four unannotated drivers.}
test annotation_extra_line {
    failure timing::unconnected "$annotation\n dut/extra"
} {timing: unparsed annotation report:  dut/extra}
test annotation_empty {failure timing::unconnected ""} {timing: unparsed annotation report: }

test setup_supplies_only {timing::setup_problems $supplies} {}
test setup_empty {timing::setup_problems ""} {}
test setup_signal_port {
    timing::setup_problems [string map {"  VSS\nWarning: There are 2 output" "  D\[0\]\nWarning: There are 2 output"} $supplies]
} {{Warning: There are 2 input ports missing set_input_delay. (VDD, D[0])}}
test setup_other_kind {
    timing::setup_problems "Warning: There is 1 unclocked register/latch pin.\n  flop_a_0/CLK"
} {{Warning: There is 1 unclocked register/latch pin.} flop_a_0/CLK}
test setup_loop {
    timing::setup_problems "Warning: There are 2 combinational loops in the design.\n  VDD\n  VSS"
} {{Warning: There are 2 combinational loops in the design. (VDD, VSS)}}
test setup_short_list {
    timing::setup_problems "Warning: There are 3 unconstrained endpoints.\n  VDD\n  VSS"
} {{Warning: There are 3 unconstrained endpoints. with 2 names}}

test capacitance_range {timing::total_capacitance " Pin capacitance: 0.0235\n Total capacitance: 0.034800-0.035400\n"} 0.0354
test capacitance_range_reversed {timing::total_capacitance " Total capacitance: 0.035400-0.034800"} 0.0354
test capacitance_single {timing::total_capacitance " Total capacitance: 0.004500"} 0.0045
test capacitance_missing {failure timing::total_capacitance " Wire capacitance: 0.0045"} \
    {timing: no total capacitance in the net report}

test leakage_total {timing::leakage $power} 1.185579e-07
test leakage_missing {failure timing::leakage [string map {Total Sum} $power]} \
    {timing: no Total line in the power report}
test leakage_garbled {failure timing::leakage [string map {1.185579e-07 nan} $power]} \
    {timing: no Total line in the power report}

test least_first {timing::least {{0.5 first} {1.5 second}}} {0.5 first}
test least_last {timing::least {{1.5 first} {0.5 second}}} {0.5 second}
test least_negative {timing::least {{0.2 first} {-0.1 second} {0.1 third}}} {-0.1 second}
test least_none {failure timing::least {}} {timing: no path}

# ----------------------------------------------------------------------------
# Comparison tables
# ----------------------------------------------------------------------------

proc write_folder {name report tt ss} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {file text} [list report.txt $report timing_tt.txt $tt timing_ss.txt $ss] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc report_text {die core cells area fill} {
    return "# placement report\n\ndie                          $die um
core                         $core um at (4.80, 6.30)
cells without fill           $cells cells $area um2
master fill                  $fill cells    10.00 um2
master flop                  $cells cells  $area um2
"
}

proc timing_text {period hold leakage} {
    return "timing: design x, corner y
timing: least period $period ns, to flop_a_0/D
timing: hold slack $hold ns, at flop_a_0/RESET_B
timing: leakage $leakage nW
timing: end
"
}

set ours [write_folder ours [report_text "10.00 by 20.00" "8.00 by 10.00" 4 40.00 6] \
              [timing_text 1.000 0.100 30.00] [timing_text 2.000 0.200 60.00]]
set theirs [write_folder theirs [report_text "10.00 by 10.00" "8.00 by 5.00" 2 10.00 8] \
                [timing_text 0.500 0.100 20.00] [timing_text 1.000 0.100 40.00]]

test compare_table {
    lrange [split [compare::text [compare::figures $ours] [compare::figures $theirs]] \n] 2 end
} [list \
    {figure                       tmr8   tmr8_kit    ratio} \
    {die area, um2              200.00     100.00     2.00} \
    {core area, um2              80.00      40.00     2.00} \
    {cell area, um2              40.00      10.00     4.00} \
    {cells without fill              4          2     2.00} \
    {instances                      10         10     1.00} \
    {least period tt, ns         1.000      0.500     2.00} \
    {least period ss, ns         2.000      1.000     2.00} \
    {hold slack ss, ns           0.200      0.100     2.00} \
    {leakage tt, nW              30.00      20.00     1.50}]

test compare_no_end {
    set folder [write_folder no_end [report_text "1.00 by 1.00" "1.00 by 1.00" 1 1.00 1] \
                    [string map {"timing: end\n" ""} [timing_text 1.000 0.1 1.00]] [timing_text 1.0 0.1 1.0]]
    failure compare::figures $folder
} "compare: [file join $scratch no_end timing_tt.txt] has 0 lines matching {^timing: end\$}, expected 1"
test compare_repeated_line {
    set text [timing_text 1.000 0.100 1.00]
    set folder [write_folder repeated [report_text "1.00 by 1.00" "1.00 by 1.00" 1 1.00 1] \
                    $text "timing: least period 0.900 ns, to x/D\n$text"]
    string match "*timing_ss.txt has 2 lines matching*least period*" [failure compare::figures $folder]
} 1
test compare_garbled_period {
    set folder [write_folder garbled [report_text "1.00 by 1.00" "1.00 by 1.00" 1 1.00 1] \
                    [timing_text fast 0.100 1.00] [timing_text 1.000 0.100 1.00]]
    string match "*timing_tt.txt has 0 lines matching*least period*" [failure compare::figures $folder]
} 1
test compare_no_masters {
    set text [report_text "1.00 by 1.00" "1.00 by 1.00" 1 1.00 1]
    set text [join [lsearch -all -inline -not [split $text \n] master*] \n]
    set folder [write_folder masters $text [timing_text 1.0 0.1 1.0] [timing_text 1.0 0.1 1.0]]
    failure compare::figures $folder
} "compare: [file join $scratch masters report.txt] lists no master"
test compare_missing_file {
    failure compare::figures [file join $scratch none]
} "compare: cannot read [file join $scratch none report.txt]"
test compare_zero_twin {
    set zero [write_folder zero [report_text "10.00 by 10.00" "8.00 by 5.00" 2 10.00 8] \
                  [timing_text 0.500 0.100 0.00] [timing_text 1.000 0.100 40.00]]
    failure compare::text [compare::figures $ours] [compare::figures $zero]
} {compare: leakage tt, nW of the twin is 0.00, no ratio}
test compare_usage {failure compare::main {}} \
    {compare: usage: tclsh block/tmr8/compare.tcl BLOCK_FOLDER TWIN_FOLDER}

# ----------------------------------------------------------------------------
# Built block against hand figures
# ----------------------------------------------------------------------------

proc built {path} {
    global root
    return [need [file join $root build block $path]]
}

# Delay of a row of a datasheet table, in the section that starts with
# heading and ends at the next heading.
proc datasheet_value {cell heading columns} {
    global root
    set text [read_file [file join $root doc datasheets $cell.md]]
    set start [string first "$heading\n" $text]
    if {$start < 0} {
        error "no section $heading in $cell.md"
    }
    set section [string range $text $start end]
    set next [string first "\n#" $section 1]
    if {$next > 0} {
        set section [string range $section 0 $next]
    }
    foreach line [split $section \n] {
        set cells [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[lrange $cells 0 [expr {[llength $columns] - 1}]] eq $columns} {
            return [lindex $cells [llength $columns]]
        }
    }
    error "no row $columns in $heading of $cell.md"
}

proc worst_edge {cell heading arc} {
    expr {max([datasheet_value $cell $heading [list $cell $arc rise]],
              [datasheet_value $cell $heading [list $cell $arc fall]])}
}

# Chain of equal blocks at ss, from the datasheets' figures (96.6 ps
# input slew, 23.4 fF load) at the worse edge of each step: the launch
# clock buffers, clock to Q, the voter, the next block's filter and
# setup, less the capture clock buffers, which equal the launch ones.
# 466.8 + 280.1 + 858.1 + 188.2 = 1793.2 ps.
proc hand_period_ss {} {
    set heading "### 3.2 Corner ss"
    set buffers [expr {2 * [worst_edge fuv_inv_2 $heading "A to Y"]}]
    set clock_to_q [worst_edge fuv_dfrbp_1 $heading "CLK to Q"]
    set voter [worst_edge fuv_maj3_1 $heading "A to Y"]
    set filter [worst_edge fuv_tfilt_1 $heading "A to Y"]
    set setup [expr {max([datasheet_value fuv_dfrbp_1 "### 4.2 Corner ss" {setup D rise}],
                         [datasheet_value fuv_dfrbp_1 "### 4.2 Corner ss" {setup D fall}])}]
    return [expr {($buffers + $clock_to_q + $voter + $filter + $setup - $buffers) / 1000.0}]
}

test hand_period_value {format %.4f [hand_period_ss]} 1.7932

test block_period_ss_against_hand {
    set figures [compare::timing [built timing_ss.txt]]
    set ratio [expr {[dict get $figures period] / [hand_period_ss]}]
    expr {abs($ratio - 1.0) <= 0.15 ? "within 15 %" : "ratio $ratio"}
} {within 15 %}

# Liberty leakage times the cell counts of the placement report, 1 pW
# units in both libraries.
proc hand_leakage {liberty report} {
    set text [read_file $liberty]
    set total 0.0
    foreach {- master count} [regexp -all -inline -line {^master (\S+) +([0-9]+) cells } \
                                  [read_file $report]] {
        set start [string first "cell ($master)" $text]
        if {$start < 0} {
            set start [string first "cell (\"$master\")" $text]
        }
        if {$start < 0
            || ![regexp -start $start {cell_leakage_power : ([0-9.]+);} $text -> leakage]} {
            error "no leakage of $master in $liberty"
        }
        set total [expr {$total + $count * $leakage}]
    }
    return [expr {$total / 1000.0}]
}

test block_leakage_against_hand {
    set sta [dict get [compare::timing [built timing_tt.txt]] leakage]
    set hand [hand_leakage [file join $root lib fuvote_tt.lib] [built report.txt]]
    list [format %.2f $hand] [expr {abs($sta / $hand - 1.0) < 0.01}]
} {25.34 1}

test twin_leakage_against_hand {
    global env
    set sta [dict get [compare::timing [built kit/timing_tt.txt]] leakage]
    set hand [hand_leakage \
        $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        [built kit/report.txt]]
    list [format %.2f $hand] [expr {abs($sta / $hand - 1.0) < 0.01}]
} {18.41 1}

# LEF sizes times counts: 24 flip-flops of 16.32, 24 filters of 6.24,
# 8 voters of 4.80 and 12 inverters of 2.40 um, all 6.30 um high.
test block_cell_area {dict get [compare::placement [built report.txt]] cell_area} 3834.43

# 24 flip-flops of 13.92, 12 inverters of 1.92 and 8 voters of 2.40 +
# 2.40 + 3.36 um, all 3.78 um high.
test twin_cell_area {dict get [compare::placement [built kit/report.txt]] cell_area} 1596.67

# A net of the block with no parasitics stops the timing run.
test timing_missing_net {
    set spef [read_file [built tmr8.spef]]
    set start [string first "*D_NET *2 " $spef]
    set end [string first "*END" $spef $start]
    set cut [write_file cut.spef [string replace $spef $start [expr {$end + 4}] ""]]
    set status [catch {exec env FUVOTE_DESIGN=tmr8 FUVOTE_NETLIST=[built tmr8_routed.v] \
        FUVOTE_SPEF=$cut FUVOTE_LIBERTY=[file join $root lib fuvote_tt.lib] FUVOTE_CORNER=tt \
        sta -no_init -exit [file join $root block tmr8 timing.tcl] 2>@1} output]
    list $status [lindex [split [string map {"\nchild process exited abnormally" ""} $output] \n] end]
} {1 {timing: no parasitics for the net of D[0]}}

test timing_no_setting {
    set status [catch {exec env -u FUVOTE_SPEF FUVOTE_DESIGN=tmr8 \
        sta -no_init -exit [file join $root block tmr8 timing.tcl] 2>@1} output]
    list $status [lindex [split [string map {"\nchild process exited abnormally" ""} $output] \n] end]
} {1 {timing: FUVOTE_NETLIST is not set}}
