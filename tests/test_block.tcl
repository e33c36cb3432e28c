# ============================================================================
# test_block.tcl    tmr8 generator, DEF reader and placement report
# ============================================================================

source [file join $root block tmr8 tmr8.tcl]
source [file join $root block tmr8 report.tcl]

set small [file join $root tests cases tmr8_small.def]
set lefs  [glob [file join $root lef *.lef]]

# Figures of the small case with some text of its DEF replaced.
proc small_figures {{replacements {}}} {
    global small lefs
    set path [write_file variant.def [string map $replacements [read_file $small]]]
    set design [def::read $path]
    return [report::figures $design [report::sizes $design $lefs]]
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

set netlist [tmr8::netlist]

proc masters {text {prefix fuv}} {
    set counts [dict create]
    foreach {- master} [regexp -all -inline -line "^\\s+(${prefix}_\\w+) \\w+ \\(" $text] {
        dict incr counts $master
    }
    return [lsort -stride 2 $counts]
}

test netlist_masters {masters $netlist} \
    {fuv_dfrbp_1 24 fuv_inv_2 12 fuv_maj3_1 8 fuv_tfilt_1 24}
test netlist_names {
    list [regexp {fuv_dfrbp_1 flop_b_3 \(\.D\(d_b\[3\]\), \.CLK\(clk_b\), \.RESET_B\(reset_b_b\), \.Q\(q_b\[3\]\), \.Q_N\(\)\);} $netlist] \
         [regexp {fuv_tfilt_1 filt_c_0 \(\.A\(D\[0\]\), \.Y\(d_c\[0\]\)\);} $netlist] \
         [regexp {fuv_maj3_1 vote_5 \(\.A\(q_a\[5\]\), \.B\(q_b\[5\]\), \.C\(q_c\[5\]\), \.Y\(Q\[5\]\)\);} $netlist] \
         [regexp {fuv_inv_2 clkbuf_a_1 \(\.A\(clk_n_a\), \.Y\(clk_a\)\);} $netlist] \
         [regexp {fuv_inv_2 rstbuf_c_0 \(\.A\(RESET_B\), \.Y\(reset_n_c\)\);} $netlist]
} {1 1 1 1 1}

# Each copy's buffers drive its own flip-flops only.
test netlist_copy_clocks {
    list [regexp -all {\.CLK\(clk_a\)} $netlist] [regexp -all {\.CLK\(clk_b\)} $netlist] \
         [regexp -all {\.RESET_B\(reset_b_c\)} $netlist]
} {8 8 8}

test netlist_compiles {
    set path [write_file tmr8.v $netlist]
    set models [glob [file join $root verilog *.v]]
    expr {[catch {exec iverilog -g2012 -o [file join $scratch tmr8.vvp] -s tmr8 \
                      {*}$models $path 2>@1} message] ? $message : "ok"}
} ok

test generator_usage {failure tmr8::main {}} \
    {tmr8: usage: tclsh block/tmr8/tmr8.tcl [-cells fuvote|kit] OUTPUT.v}
test generator_unknown_cells {failure tmr8::main {-cells nokit out.v}} \
    {tmr8: no cell set nokit, expected one of fuvote, kit}

# ----------------------------------------------------------------------------
# Domino clock check
# ----------------------------------------------------------------------------

set inverted  [read_file [file join $root tests cases domino_inverted.v]]
set same_edge [read_file [file join $root tests cases domino_same_edge.v]]

test domino_check_instances {llength [tmr8::instances $netlist]} 68
test domino_check_block {
    list [tmr8::domino_clocks $netlist] [tmr8::domino_clocks [tmr8::netlist kit] kit]
} {0 0}
test domino_check_inverted {tmr8::domino_clocks $inverted} 1

# The domino on CLK and its flip-flops on CLK inverted is the same case
# the other way round.
test domino_check_flops_inverted {
    tmr8::domino_clocks [string map {
        ".CLK(CLK), .RESET_B" ".CLK(clock_n), .RESET_B" ".CLK(clock_n), .Y(Y)" ".CLK(CLK), .Y(Y)"
    } $inverted]
} 1

test domino_check_same_net {
    lrange [split [failure tmr8::domino_clocks $same_edge] ";"] 0 1
} {{tmr8: fuv_dmaj3_1 domino evaluates on the edge that launches its A from flop_a (CLK on CLK, CLK of flop_a on CLK)} { fuv_dmaj3_1 domino evaluates on the edge that launches its B from flop_b (CLK on CLK, CLK of flop_b on CLK)}}
test domino_check_one_input {
    failure tmr8::domino_clocks [string map {
        ".D(D[2]), .CLK(CLK)" ".D(D[2]), .CLK(clock_n)"} $inverted]
} {tmr8: fuv_dmaj3_1 domino evaluates on the edge that launches its C from flop_c (CLK on clock_n, CLK of flop_c on clock_n)}

# One inverter between the clocks passes, two do not.
test domino_check_two_inverters {
    failure tmr8::domino_clocks [string map {
        "wire clock_n;" "wire clock_n, clock_p;"
        ".CLK(clock_n), .Y(Y));" ".CLK(clock_p), .Y(Y));\n    fuv_inv_2 clock_again (.A(clock_n), .Y(clock_p));"
    } $inverted]
} {tmr8: fuv_dmaj3_1 domino evaluates on the edge that launches its A from flop_a (CLK on clock_p, CLK of flop_a on CLK); fuv_dmaj3_1 domino evaluates on the edge that launches its B from flop_b (CLK on clock_p, CLK of flop_b on CLK); fuv_dmaj3_1 domino evaluates on the edge that launches its C from flop_c (CLK on clock_p, CLK of flop_c on CLK)}

test domino_check_open_clock {
    failure tmr8::domino_clocks [string map {".CLK(clock_n), .Y(Y)" ".CLK(), .Y(Y)"} $inverted]
} {tmr8: fuv_dmaj3_1 domino has no CLK net}
test domino_check_inverter_loop {
    failure tmr8::domino_clocks [string map {".A(CLK), .Y(clock_n)" ".A(clock_n), .Y(clock_n)"} $inverted]
} {tmr8: inverter loop through clock_n}
test domino_check_garbled {
    failure tmr8::domino_clocks [string map {".CLK(clock_n)" ".CLK clock_n"} $inverted]
} {tmr8: garbled connection of domino: .CLK clock_n}
test domino_check_garbled_statement {
    failure tmr8::domino_clocks [string map {"fuv_inv_2 clock_inverter (" "fuv_inv_2 clock_inverter "} $inverted]
} {tmr8: garbled statement: fuv_inv_2 clock_inverter .A(CLK), .Y(clock_n))}
test domino_check_missing {failure tmr8::domino_clocks ""} {tmr8: no module in the netlist}
test domino_check_no_end {
    failure tmr8::domino_clocks [string map {endmodule ""} $inverted]
} {tmr8: no module in the netlist}

# The generator refuses such a netlist and writes no file.
test generator_refuses_same_edge {
    rename tmr8::netlist tmr8::generated
    proc tmr8::netlist {cells} {
        global same_edge
        return $same_edge
    }
    set path [file join $scratch refused.v]
    set message [failure tmr8::main [list $path]]
    rename tmr8::netlist {}
    rename tmr8::generated tmr8::netlist
    list [string match "tmr8: fuv_dmaj3_1 domino evaluates on the edge that launches its A *" $message] \
         [file exists $path]
} {1 0}

# The twin has no filter and votes with and2, or2 and a21o.
set twin [tmr8::netlist kit]
test twin_masters {masters $twin sg13g2} \
    {sg13g2_a21o_1 8 sg13g2_and2_1 8 sg13g2_dfrbp_1 24 sg13g2_inv_2 12 sg13g2_or2_1 8}
test twin_names {
    list [regexp {module tmr8_kit \(} $twin] \
         [regexp {sg13g2_dfrbp_1 flop_b_3 \(\.D\(D\[3\]\), \.CLK\(clk_b\), \.RESET_B\(reset_b_b\), \.Q\(q_b\[3\]\), \.Q_N\(\)\);} $twin] \
         [regexp {sg13g2_and2_1 vote_5_both \(\.A\(q_a\[5\]\), \.B\(q_b\[5\]\), \.X\(both\[5\]\)\);} $twin] \
         [regexp {sg13g2_or2_1 vote_5_either \(\.A\(q_a\[5\]\), \.B\(q_b\[5\]\), \.X\(either\[5\]\)\);} $twin] \
         [regexp {sg13g2_a21o_1 vote_5 \(\.A1\(q_c\[5\]\), \.A2\(either\[5\]\), \.B1\(both\[5\]\), \.X\(Q\[5\]\)\);} $twin] \
         [regexp {filt_} $twin]
} {1 1 1 1 1 0}

# The composite voter gives the majority for all eight input words.
test twin_votes {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set bench [write_file vote_bench.v [join {
        "module vote_bench;"
        "    reg a, b, c;"
        "    wire y, both, either;"
        "    sg13g2_and2_1 vote_0_both (.A(a), .B(b), .X(both));"
        "    sg13g2_or2_1 vote_0_either (.A(a), .B(b), .X(either));"
        "    sg13g2_a21o_1 vote_0 (.A1(c), .A2(either), .B1(both), .X(y));"
        "    integer word;"
        "    initial begin"
        "        for (word = 0; word < 8; word = word + 1) begin"
        "            {a, b, c} = word;"
        "            #1 $write(\"%b\", y);"
        "        end"
        "        $display;"
        "    end"
        "endmodule"
    } \n]]
    set program [file join $scratch vote_bench.vvp]
    exec iverilog -g2012 -o $program -s vote_bench $models/sg13g2_udp.v \
        $models/sg13g2_stdcell.v $bench 2>@1
    string trim [exec vvp -n $program]
} 00010111

# The routed netlist holds the generator's instances.
test routed_instances {
    set routed [read_file [need [file join $root build block tmr8_routed.v]]]
    masters [join [lmap line [split $routed \n] {
        expr {[regexp {^\s+fuv_(dfrbp_1|inv_2|maj3_1|tfilt_1) } $line] ? $line : [continue]}
    }] \n]
} {fuv_dfrbp_1 24 fuv_inv_2 12 fuv_maj3_1 8 fuv_tfilt_1 24}

# The twin's routed netlist holds the generator's kit instances, and its
# router left no violation.
test twin_routed_instances {
    set routed [read_file [need [file join $root build block kit tmr8_kit_routed.v]]]
    masters [join [lmap line [split $routed \n] {
        expr {[regexp {^\s+sg13g2_(dfrbp_1|inv_2|and2_1|or2_1|a21o_1) } $line] ? $line : [continue]}
    }] \n] sg13g2
} {sg13g2_a21o_1 8 sg13g2_and2_1 8 sg13g2_dfrbp_1 24 sg13g2_inv_2 12 sg13g2_or2_1 8}
test twin_router_violations {
    regexp -inline -line {^flow: router violations .*$} \
        [read_file [need [file join $root build log twin_flow.log]]]
} {{flow: router violations 0}}

# ----------------------------------------------------------------------------
# DEF reader
# ----------------------------------------------------------------------------

test def_small_counts {
    set design [def::read $small]
    list [dict size [dict get $design components]] [llength [dict get $design rows]] \
         [dict keys [dict get $design regions]] [dict get $design die]
} {19 5 {region_a region_b region_c} {0.0 0.0 57.6 31.5}}
test def_small_component {
    dict get [def::read $small] components flop_c_1
} {master fuv_dfrbp_1 status PLACED x 19.2 y 25.2 orient N}
test def_small_group {
    dict get [def::read $small] groups copy_b
} {region region_b members {flop_b_0 flop_b_1 flop_b_2}}

test def_missing {failure def::read [file join $scratch none.def]} \
    "def: cannot read [file join $scratch none.def]"
test def_count_mismatch {
    failure def::read [write_file count.def \
        [string map {"COMPONENTS 19 ;" "COMPONENTS 20 ;"} [read_file $small]]]
} {def: COMPONENTS says 20 entries, holds 19}
test def_unplaced {
    failure def::read [write_file unplaced.def \
        [string map {"+ PLACED ( 960 0 ) N" "+ UNPLACED"} [read_file $small]]]
} {def: component flop_a_0 is not placed}
test def_bad_orientation {
    failure def::read [write_file orient.def \
        [string map {"( 38400 0 ) N" "( 38400 0 ) Q"} [read_file $small]]]
} {def: component flop_a_1 has a garbled placement}
test def_no_units {
    set path [write_file units.def \
        [string map {"UNITS DISTANCE MICRONS 1000 ;" ""} [read_file $small]]]
    failure def::read $path
} "def: [file join $scratch units.def] has no UNITS DISTANCE MICRONS"
test def_no_end {
    failure def::read [write_file end.def \
        [string map {"END COMPONENTS" ""} [read_file $small]]]
} {def: COMPONENTS entry "GROUPS 3" does not start with -}

test def_distance_overlap {def::distance {0 0 2 2} {1 1 3 3}} 0.0
test def_distance_corner {def::distance {0 0 1 1} {4 5 6 6}} 5.0
test def_distance_corner_reversed {def::distance {4 5 6 6} {0 0 1 1}} 5.0

# ----------------------------------------------------------------------------
# Report against hand distances
# ----------------------------------------------------------------------------

proc rounded {closest} {
    lmap entry $closest {
        lassign $entry bit a b gap
        list $bit $a $b [format %.2f $gap]
    }
}

# Bit 0 has its least pair first and bit 1 last (tests/cases/tmr8_small.def).
test report_closest {rounded [dict get [small_figures] closest]} \
    {{0 flop_a_0 flop_b_0 6.30} {1 flop_b_1 flop_c_1 6.30} {2 flop_a_2 flop_b_2 6.93}}
test report_bands {
    lmap band [dict get [small_figures] bands] {
        lassign $band first second gap
        list $first $second [format %.2f $gap]
    }
} {{region_a region_b 6.30} {region_a region_c 18.90} {region_b region_c 6.30}}

# 9 flip-flops of 16.32 by 6.30 um over a 57.60 by 31.50 um core.
test report_utilisation {format %.4f [dict get [small_figures] utilisation]} 0.5100

# Last line of the report for the per-bit closest pairs given.
proc overall {closest} {
    set figures [dict create die {0 0 1 1} core {0 0 1 1} rows 1 row_orients {N 1} \
        utilisation 0.5 logic_cells 2 logic_area 1.0 regions {} bands {} counts {} areas {} \
        flop_orients {N 2} \
        closest $closest]
    lindex [split [report::text $figures case] \n] end
}

test report_overall_least_last {
    overall {{0 flop_a_0 flop_b_0 9.0} {1 flop_a_1 flop_c_1 7.5}}
} {closest copies               7.50 um (flop_a_1, flop_c_1)}
test report_overall_least_first {
    overall {{0 flop_a_0 flop_b_0 7.5} {1 flop_a_1 flop_c_1 9.0}}
} {closest copies               7.50 um (flop_a_0, flop_b_0)}

# ----------------------------------------------------------------------------
# Report limits and bad inputs
# ----------------------------------------------------------------------------

# region_b lowered so the band under it is 4.99 um, then exactly 5.00 um.
test report_band_under_limit {
    failure small_figures {"( 960 12600 ) ( 56640 18900 )" "( 960 11290 ) ( 56640 18900 )"}
} {report: band between region_a and region_b is 4.99 um, under 5.0 um}
test report_band_at_limit {
    rounded [dict get [small_figures \
        {"( 960 12600 ) ( 56640 18900 )" "( 960 11300 ) ( 56640 18900 )"}] closest]
} {{0 flop_a_0 flop_b_0 6.30} {1 flop_b_1 flop_c_1 6.30} {2 flop_a_2 flop_b_2 6.93}}

test report_outside_fence {
    failure small_figures {"flop_b_0 fuv_dfrbp_1 + PLACED ( 960 12600 )"
                           "flop_b_0 fuv_dfrbp_1 + PLACED ( 960 6300 )"}
} {report: flop_b_0 lies outside region_b}
# All three fences renamed region_a: the last box wins, the other copies
# have no region, and no band can be measured.
test report_one_region {
    set message [failure small_figures {"- region_b" "- region_a" "- region_c" "- region_a"}]
    list [string match "report: flop_a_0 lies outside region_a;*" $message] \
         [string match "*flop_b_0: no region region_b;*" $message] \
         [string match "*; the DEF has fewer than two regions" $message]
} {1 1 1}
test report_single_copy {
    failure small_figures {"flop_b_0 fuv_dfrbp_1" "other_b_0 fuv_dfrbp_1"
                           "flop_c_0 fuv_dfrbp_1" "other_c_0 fuv_dfrbp_1"}
} {report: bit 0 has fewer than two flip-flop copies}
test report_no_lef {
    global small
    set design [def::read $small]
    failure report::sizes $design [list [file join $root lef fuv_tap.lef]]
} {report: no LEF gives the size of fuv_dfrbp_1}
test report_usage {failure report::main [list $small]} \
    {report: usage: tclsh block/tmr8/report.tcl [-cells fuvote|kit] BLOCK.def CELL.lef ...}
test report_unknown_cells {
    global small
    set design [def::read $small]
    failure report::figures $design [report::sizes $design $lefs] nokit
} {report: no cell set nokit, expected one of fuvote, kit}

# The small case read as kit cells has no sg13g2_dfrbp_1 to give the row
# height.
test report_kit_without_kit_flop {
    global small
    set design [def::read $small]
    failure report::figures $design [report::sizes $design $lefs] kit
} {report: the DEF holds no sg13g2_dfrbp_1}

# 9 flip-flops of 16.32 by 6.30 um and 10 end caps.
test report_cells_without_fill {
    set lines [split [report::text [small_figures] case] \n]
    lsearch -inline -glob $lines "cells without fill*"
} {cells without fill           9 cells 925.34 um2}

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# Flip-flops stand in both row orientations, so the routed DRC sees the
# internal Via1 cuts of fuv_dfrbp_1 both ways up.
test block_flop_orientations {
    set design [def::read [need [file join $root build block tmr8.def]]]
    set figures [report::figures $design [report::sizes $design $lefs]]
    set orients [dict get $figures flop_orients]
    list [lsort [dict keys $orients]] [expr {[dict get $orients N] + [dict get $orients FS]}]
} {{FS N} 24}

# ----------------------------------------------------------------------------
# GDS merge
# ----------------------------------------------------------------------------

# Magic run of the merge script on a DEF; the result is the exit status
# and the last line that the script wrote to stderr.
proc merge {def gds} {
    global root env
    set cells {fuv_inv_2 fuv_tap fuv_maj3_1 fuv_tfilt_1 fuv_dfrbp_1 fuv_fill}
    foreach cell $cells {
        need [file join $root build gds $cell.gds]
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {exec env FUVOTE_DEF=$def FUVOTE_GDS=$gds "FUVOTE_CELLS=$cells" \
        magic -dnull -noconsole -rcfile $rc [file join $root block tmr8 merge.tcl] \
        2>@1} output]
    set lines [lsearch -all -inline [split $output \n] merge:*]
    return [list $status [lindex $lines end]]
}

test merge_small {
    set result [merge $small [file join $scratch small.gds]]
    lappend result [file size [file join $scratch small.gds]]
    list [lrange $result 0 1] [expr {[lindex $result 2] > 0}]
} {{0 {}} 1}

# flop_b_0 moved onto flop_a_0: Magic's CIF pass reports the overlap,
# and no GDS is left for make to take as built.
test merge_overlap {
    file mkdir [file join $scratch overlap]
    set def [write_file [file join overlap tmr8_small.def] [string map \
        {"flop_b_0 fuv_dfrbp_1 + PLACED ( 960 12600 )" "flop_b_0 fuv_dfrbp_1 + PLACED ( 8000 2000 )"} \
        [read_file $small]]]
    set result [merge $def [file join $scratch overlap.gds]]
    list [lindex $result 0] [regexp {^merge: [0-9]+ problems, GDS not accepted$} [lindex $result 1]] \
        [file exists [file join $scratch overlap.gds]]
} {1 1 0}
test merge_missing_def {
    lindex [merge [file join $scratch none tmr8.def] [file join $scratch none.gds]] 0
} 1
