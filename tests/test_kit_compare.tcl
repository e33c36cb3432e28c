# ============================================================================
# test_kit_compare.tcl    kit comparison bench figures, inputs, second source
# ============================================================================

source [file join $root benches kit_compare.tcl]

set header    [file join $root build char tt header.spice]
set extracted [file join $root build extracted]
set kit_path  [file join [ngspice::pdk_root] {*}$kit_compare::kit_liberty]
set standin   [file join $root tests cases kit_fuv_dfrbp_1_schematic.spice]

# relative limits against the kit Liberty
set delay_limit      0.15
set rise_fall_limit  0.05
set leakage_limit    0.15
# relative limits against the plain flip-flop deck
set plain_delay_limit   0.01
set plain_energy_limit  0.02

proc message {script} {
    global scratch
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return [string map [list $scratch SCRATCH] $result]
}

# ----------------------------------------------------------------------------
# Ratios, worst and mean
# ----------------------------------------------------------------------------

test ratio_fuvote_faster {format %.4g [kit_compare::ratio 60e-12 80e-12 inv_2_delay_ratio]} 0.75
test ratio_fuvote_slower {format %.4g [kit_compare::ratio 80e-12 60e-12 inv_2_delay_ratio]} 1.333
test ratio_zero_kit {message {kit_compare::ratio 60e-12 0 inv_2_delay_ratio}} \
    "kit_compare: the kit figure of inv_2_delay_ratio is 0, not positive"
test ratio_negative_kit {message {kit_compare::ratio 60e-12 -1e-15 inv_2_delay_ratio}} \
    "kit_compare: the kit figure of inv_2_delay_ratio is -1e-15, not positive"
test ratio_negative_fuvote {message {kit_compare::ratio -2e-15 3e-15 maj3_energy_ratio}} \
    "kit_compare: the fuvote figure of maj3_energy_ratio is -2e-15, not positive"
test ratio_missing_figure {message {kit_compare::ratio "" 80e-12 inv_2_delay_ratio}} \
    "kit_compare: the fuvote figure of inv_2_delay_ratio is '', not a number"
test ratio_garbled_figure {message {kit_compare::ratio 60e-12 8.0.1 inv_2_delay_ratio}} \
    "kit_compare: the kit figure of inv_2_delay_ratio is '8.0.1', not a number"

test worst_last {kit_compare::worst {1.5e-10 2.5e-10} rise} 2.5e-10
test worst_first {kit_compare::worst {2.5e-10 1.5e-10} rise} 2.5e-10
test worst_none {message {kit_compare::worst {} "kit_maj3 rise"}} \
    "kit_compare: no delays for kit_maj3 rise"
test worst_garbled {message {kit_compare::worst {1e-10 nan} rise}} \
    "kit_compare: rise is 'nan', not a number"
test mean_two {kit_compare::mean {1.0 2.0} leakage} 1.5
test mean_none {message {kit_compare::mean {} leakage}} \
    "kit_compare: no values for leakage"

# Case 1 has the slower rise, case 2 the slower fall, so the delay mixes
# the two cases, in either order.
set case_slow_rise {pin A side {B 0 C 1} rise 200e-12 fall 100e-12 energy 10e-15}
set case_slow_fall {pin B side {A 1 C 0} rise 150e-12 fall 120e-12 energy 20e-15}
test summary_slow_rise_first {
    set summary [kit_compare::summary [dict create cases [list $case_slow_rise $case_slow_fall] \
                                           leakage {1e-10 3e-10}] fuv_maj3_1]
    dict map {key value} $summary {format %.4g $value}
} {rise 2e-10 fall 1.2e-10 delay 1.6e-10 energy 1.5e-14 leakage 2e-10}
test summary_slow_fall_first {
    set summary [kit_compare::summary [dict create cases [list $case_slow_fall $case_slow_rise] \
                                           leakage {3e-10 1e-10}] fuv_maj3_1]
    dict map {key value} $summary {format %.4g $value}
} {rise 2e-10 fall 1.2e-10 delay 1.6e-10 energy 1.5e-14 leakage 2e-10}
test summary_no_leakage {
    message {kit_compare::summary [dict create cases [list $case_slow_rise] leakage {}] fuv_maj3_1}
} "kit_compare: no values for fuv_maj3_1 leakage"

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc one_case {rise fall energy leakage} {
    dict create cases [list [dict create pin A side {} rise $rise fall $fall energy $energy]] \
        leakage [list $leakage $leakage]
}

set inv_results [dict create \
    fuv_inv_2    [one_case 90e-12 70e-12 6e-15 100e-12] \
    sg13g2_inv_1 [one_case 100e-12 60e-12 3e-15 50e-12] \
    sg13g2_inv_2 [one_case 50e-12 50e-12 8e-15 200e-12]]

test report_inverters {
    kit_compare::report [dict get $kit_compare::comparisons inv] $inv_results
} [list \
    "fuv_inv_2_rise_ps = 90" "fuv_inv_2_fall_ps = 70" "fuv_inv_2_delay_ps = 80" \
    "fuv_inv_2_energy_fJ = 6" "fuv_inv_2_leakage_pW = 100" \
    "sg13g2_inv_1_rise_ps = 100" "sg13g2_inv_1_fall_ps = 60" "sg13g2_inv_1_delay_ps = 80" \
    "sg13g2_inv_1_energy_fJ = 3" "sg13g2_inv_1_leakage_pW = 50" \
    "sg13g2_inv_2_rise_ps = 50" "sg13g2_inv_2_fall_ps = 50" "sg13g2_inv_2_delay_ps = 50" \
    "sg13g2_inv_2_energy_fJ = 8" "sg13g2_inv_2_leakage_pW = 200" \
    "inv_2_delay_ratio = 1.6" "inv_2_energy_ratio = 0.75" "inv_2_leakage_ratio = 0.5" \
    "inv_1_delay_ratio = 1" "inv_1_energy_ratio = 2" "inv_1_leakage_ratio = 2"]
test report_missing_design {
    message {kit_compare::report [dict get $kit_compare::comparisons inv] \
                 [dict remove $inv_results sg13g2_inv_1]}
} "kit_compare: no results for sg13g2_inv_1"
test report_zero_kit_energy {
    message {kit_compare::report [dict get $kit_compare::comparisons inv] \
                 [dict replace $inv_results sg13g2_inv_2 [one_case 50e-12 50e-12 0 200e-12]]}
} "kit_compare: the kit figure of inv_2_energy_ratio is 0.0, not positive"

# The datasheet of fuv_maj3_1 names its composite; the bench must build
# the same set of kit cells under that name.
test composite_matches_card {
    source [file join $root tools card.tcl]
    set card [card::read [file join $root cells fuv_maj3_1 fuv_maj3_1.card.tcl]]
    set built {}
    dict for {name lines} [dict get $kit_compare::comparisons maj3 designs] {
        if {[dict exists $card composites $name]} {
            foreach line $lines {
                lappend built [lindex $line end]
            }
            set composite [dict get $card composites $name]
        }
    }
    expr {[info exists composite] && [lsort $built] eq [lsort $composite]}
} 1

# ----------------------------------------------------------------------------
# Ramp, timing and energy
# ----------------------------------------------------------------------------

proc thresholds_text {rise_lower rise_upper fall_lower fall_upper} {
    return "library (kit) {
  slew_lower_threshold_pct_rise : $rise_lower;
  slew_upper_threshold_pct_rise : $rise_upper;
  slew_lower_threshold_pct_fall : $fall_lower;
  slew_upper_threshold_pct_fall : $fall_upper;
}
"
}

proc thresholds {args} {
    kit_compare::thresholds [liberty::parse [thresholds_text {*}$args] KIT]
}

test thresholds_kit {
    kit_compare::thresholds [liberty::read [need $kit_path] sg13g2_inv_1]
} {rise {20 80} fall {20 80}}
test thresholds_whole_swing {thresholds 0 100 10 90} {rise {0 100} fall {10 90}}
test thresholds_below_ground {message {thresholds 20 80 -0.1 80}} \
    "kit_compare: slew thresholds of -0.1 % and 80 % for fall are not a range within the supply"
test thresholds_above_supply {message {thresholds 20 100.1 20 80}} \
    "kit_compare: slew thresholds of 20 % and 100.1 % for rise are not a range within the supply"
test thresholds_equal {message {thresholds 50 50 20 80}} \
    "kit_compare: slew thresholds of 50 % and 50 % for rise are not a range within the supply"
test thresholds_missing {
    message {kit_compare::thresholds [liberty::parse \
        "library (kit) {\n  slew_lower_threshold_pct_rise : 20;\n}\n" KIT]}
} "kit_compare: KIT gives no number for slew_upper_threshold_pct_rise"
test thresholds_garbled {message {thresholds 20 eighty 20 80}} \
    "kit_compare: KIT gives no number for slew_upper_threshold_pct_rise"
test thresholds_not_a_number {message {thresholds 20 80 nan 80}} \
    "kit_compare: KIT gives no number for slew_lower_threshold_pct_fall"

test point_from_grid {list $kit_compare::slew $kit_compare::load} [char::datasheet_point s F]

# 96.6 ps between 20 % and 80 % is 161 ps from rail to rail, and 120.75 ps
# between 10 % and 90 %.
test ramp_kit {format %.6g [expr {[kit_compare::ramp 96.6e-12 {20 80}] * 1e12}]} 161
test ramp_wider {format %.6g [expr {[kit_compare::ramp 96.6e-12 {10 90}] * 1e12}]} 120.75

# Hold 1 ns + 30 ns/pF * 23.4 fF = 1.702 ns. Second edge at 100 + 161
# + 1702 = 1963 ps, stop at 1963 + 161 + 1702 = 3826 ps. Input switched
# from 180.5 ps to 2043.5 ps, 1863 ps. Step 161 / 50 = 3.22 ps.
test timing_datasheet_point {
    set timing [kit_compare::timing 96.6e-12 23.4e-15 {rise {20 80} fall {20 80}}]
    dict map {key value} $timing {format %.6g [expr {$value * 1e12}]}
} {start 100 rise 161 fall 161 second 1963 stop 3826 step 3.22 switched 1863 initial 1963}
# A 1 ns slew ramps in 1666.7 ps, so the step is 33.333 ps. A 10 ps slew
# ramps in 16.67 ps, and its step of 0.333 ps is raised to 1 ps.
test timing_slow_ramp {
    format %.5g [expr {[dict get [kit_compare::timing 1e-9 23.4e-15 \
                                      {rise {20 80} fall {20 80}}] step] * 1e12}]
} 33.333
test timing_fast_ramp {
    format %.5g [expr {[dict get [kit_compare::timing 10e-12 23.4e-15 \
                                      {rise {20 80} fall {20 80}}] step] * 1e12}]
} 1

# 1.2 V * 20 fC = 24 fJ drawn. Static: 1.2 V * (0.1 nA * 2 ns + 0.2 nA
# * 1 ns) = 0.48 aJ. Load: 10 fF * 1.44 V2 = 14.4 fJ. Left 9.59952 fJ.
test cycle_energy_hand {
    format %.6g [kit_compare::cycle_energy 1.2 10e-15 -20e-15 -0.1e-9 -0.2e-9 \
                     {initial 2e-9 switched 1e-9}]
} 9.59952e-15

# ----------------------------------------------------------------------------
# Cases, placement and deck
# ----------------------------------------------------------------------------

set majority [dict get $kit_compare::comparisons maj3]
set inverter [dict get $kit_compare::comparisons inv]

test cases_inverter {kit_compare::cases $inverter} {{pin A side {} first fall}}
test cases_majority {
    set result {}
    foreach case [kit_compare::cases $majority] {
        lappend result "[dict get $case pin] [dict get $case side] [dict get $case first]"
    }
    set result
} {{A B 0 C 1 rise} {A B 1 C 0 rise} {B A 0 C 1 rise} {B A 1 C 0 rise}\
   {C A 0 B 1 rise} {C A 1 B 0 rise}}
test cases_constant {
    message {kit_compare::cases {inputs {A} output Y function "A | !A"}}
} "kit_compare: no input switches Y = A | !A"

# a21o's A1 is C, A2 the or2 output and B1 the and2 output.
test place_kit_majority {
    kit_compare::place [dict get $majority designs kit_maj3] d2c1
} {{xand_d2c1 both_d2c1 a_d2c1 b_d2c1 vdd_d2c1 0 sg13g2_and2_1}\
   {xor_d2c1 either_d2c1 a_d2c1 b_d2c1 vdd_d2c1 0 sg13g2_or2_1}\
   {xvote_d2c1 y_d2c1 c_d2c1 either_d2c1 both_d2c1 vdd_d2c1 0 sg13g2_a21o_1}}
test cells_majority {kit_compare::cells $majority} \
    {fuv_maj3_1 sg13g2_a21o_1 sg13g2_and2_1 sg13g2_or2_1}

set timing [kit_compare::timing 96.6e-12 23.4e-15 {rise {20 80} fall {20 80}}]
set majority_deck [kit_compare::deck "kit comparison maj3" /h.spice {/a.spice /b.spice} \
                       $majority 1.2 23.4e-15 $timing]
set majority_lines [split $majority_deck \n]

test deck_title {lindex $majority_lines 0} "* kit comparison maj3"
test deck_includes {lrange $majority_lines 1 3} \
    {{.include "/h.spice"} {.include "/a.spice"} {.include "/b.spice"}}
test deck_pulsed_copy {
    set start [lsearch -exact $majority_lines "* fuv_maj3_1, A pulsed, side B=1 C=0"]
    lrange $majority_lines $start+1 $start+6
} {{vvdd_d1c2 vdd_d1c2 0 {vdd}}\
   {va_d1c2 a_d1c2 0 pwl(0 0 1e-10 0 2.61e-10 {vdd} 1.963e-09 {vdd} 2.124e-09 0)}\
   {vb_d1c2 b_d1c2 0 {vdd}} {vc_d1c2 c_d1c2 0 0}\
   {x1_d1c2 y_d1c2 a_d1c2 b_d1c2 c_d1c2 vdd_d1c2 0 fuv_maj3_1}\
   {cload_d1c2 y_d1c2 0 2.34e-14}}
# Eight states of three inputs on two designs, six measures on each of
# twelve pulsed copies.
test deck_counts {
    list [llength [lsearch -all -regexp $majority_lines {^alter }]] \
        [llength [lsearch -all -exact $majority_lines op]] \
        [llength [lsearch -all -regexp $majority_lines {^meas tran }]] \
        [llength [lsearch -all -regexp $majority_lines {^echo "d\d\.c\d+\.}]]
} {48 9 72 84}
test deck_measures {
    set first [lsearch -regexp $majority_lines {^meas tran rise_d2c6 }]
    lrange $majority_lines $first $first+5
} [list \
    "meas tran rise_d2c6 trig v(c_d2c6) val=0.6 rise=1 targ v(y_d2c6) val=0.6 rise=1" \
    "meas tran fall_d2c6 trig v(c_d2c6) val=0.6 fall=1 targ v(y_d2c6) val=0.6 fall=1" \
    "meas tran charge_d2c6 integ i(vvdd_d2c6) from=0 to=3.826e-09" \
    "meas tran switched_d2c6 avg i(vvdd_d2c6) from=1.763e-09 to=1.963e-09" \
    "meas tran initial_d2c6 avg i(vvdd_d2c6) from=3.626e-09 to=3.826e-09" \
    "meas tran middle_d2c6 find v(y_d2c6) at=1.963e-09"]
test deck_inverter_first_edge {
    set lines [split [kit_compare::deck inv /h.spice {} $inverter 1.08 23.4e-15 $timing] \n]
    lindex $lines [lsearch -regexp $lines {^meas tran \S+_d3c1 }]
} "meas tran fall_d3c1 trig v(a_d3c1) val=0.54 rise=1 targ v(y_d3c1) val=0.54 fall=1"

test subcircuits_named {
    kit_compare::subcircuits [write_file two.spice \
        "* two cells\n.subckt fuv_inv_2 Y A VDD VSS\n.ends\n  .SUBCKT Sg13g2_Inv_1 Y A VDD VSS\n.ends\n"]
} {fuv_inv_2 sg13g2_inv_1}
test subcircuits_missing_file {message {kit_compare::subcircuits [file join $scratch none.spice]}} \
    "kit_compare: no readable netlist SCRATCH/none.spice"
test check_netlist_complete {
    kit_compare::check_netlist {fuv_inv_2 sg13g2_inv_1} [write_file both.spice \
        ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n.subckt fuv_inv_2 Y A VDD VSS\n.ends\n"]
} {}
test check_netlist_missing {
    set path [write_file one.spice ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n* fuv_maj3_1\n"]
    message {kit_compare::check_netlist {sg13g2_inv_1 fuv_maj3_1 sg13g2_or2_1} $path}
} "kit_compare: SCRATCH/one.spice holds no subcircuit fuv_maj3_1, sg13g2_or2_1;\
   list every compared cell in the bench's cell"

test selected_both_kinds {
    lassign [kit_compare::selected {dfrbp maj3}] combinational sequential
    list [dict keys $combinational] [dict keys $sequential]
} {maj3 dfrbp}
test selected_none {message {kit_compare::selected {}}} \
    "kit_compare: name the comparisons to run (inv, maj3, dfrbp)"
test selected_unknown {message {kit_compare::selected {inv nand2}}} \
    "kit_compare: no comparison nand2 (inv, maj3, dfrbp)"

# ----------------------------------------------------------------------------
# Results from printed figures
# ----------------------------------------------------------------------------

set single [dict create inputs A output Y function "!A" \
                designs [dict create fuv_inv_2 {{x1 Y A VDD VSS fuv_inv_2}}] ratios {}]
set printed {
supply = 1.2
d1.s0.power = 7.5E-11
d1.s0.output = 1.2
d1.s1.power = 1.5E-10
d1.s1.output = 5.4E-08
d1.c1.rise = 8.27E-11
d1.c1.fall = 7.68E-11
d1.c1.charge = -3.32221E-14
d1.c1.switched = -9.00542E-11
d1.c1.initial = -6.24686E-11
d1.c1.middle = 5.4E-08
d1.c1.end = 1.2
}

proc single_results {printed {vdd 1.2}} {
    global single timing
    kit_compare::results [ngspice::figures $printed] $single $vdd 23.4e-15 $timing DECK
}

# The energy of a run of fuv_inv_2 at tt, 6.17 fJ, which the characteriser
# also gives as rise_power plus fall_power.
test results_good {
    set result [dict get [single_results $printed] fuv_inv_2]
    set case [lindex [dict get $result cases] 0]
    list [dict get $result leakage] [dict get $case rise] [dict get $case fall] \
        [format %.3g [dict get $case energy]]
} {{7.5E-11 1.5E-10} 8.27E-11 7.68E-11 6.17e-15}
test results_missing_figure {
    message {single_results [regsub -line {^d1\.c1\.fall.*$} $printed ""]}
} "ngspice: DECK printed no d1.c1.fall"
test results_garbled_figure {
    message {single_results [string map {"d1.s1.power = 1.5E-10" "d1.s1.power = nan"} $printed]}
} "ngspice: DECK printed no d1.s1.power"
test results_supply_inside {
    llength [single_results [string map {"supply = 1.2" "supply = 1.2009"} $printed]]
} 2
test results_supply_past {
    message {single_results [string map {"supply = 1.2" "supply = 1.2011"} $printed]}
} "kit_compare: DECK ran at a supply of 1.2011 V, the corner's is 1.2 V"
test results_level_inside {
    llength [single_results [string map {"d1.c1.end = 1.2" "d1.c1.end = 1.1881"} $printed]]
} 2
test results_level_past {
    message {single_results [string map {"d1.c1.end = 1.2" "d1.c1.end = 1.1879"} $printed]}
} "kit_compare: fuv_inv_2 output with A pulsed and no side inputs, at the end is at 1.188 V,\
   not at logic 1"
test results_wrong_state {
    message {single_results [string map {"d1.s1.output = 5.4E-08" "d1.s1.output = 1.2"} $printed]}
} "kit_compare: fuv_inv_2 output at A=1 is at 1.2 V, not at logic 0"
test results_stuck_middle {
    message {single_results [string map {"d1.c1.middle = 5.4E-08" "d1.c1.middle = 0.6"} $printed]}
} "kit_compare: fuv_inv_2 output with A pulsed and no side inputs, before A falls is at 0.6 V,\
   not at logic 0"
test results_negative_delay {
    message {single_results [string map {"d1.c1.rise = 8.27E-11" "d1.c1.rise = -1E-12"} $printed]}
} "kit_compare: fuv_inv_2 output with A pulsed and no side inputs has a rise delay of -1E-12 s"

# ----------------------------------------------------------------------------
# Flip-flop figures
# ----------------------------------------------------------------------------

# 1.2 V * 100 fC over two cycles is 60 fJ a cycle. Less 10 fF * 1.44 V2
# = 14.4 fJ, 45.6 fJ is left.
test clock_energy_hand {format %.6g [kit_compare::clock_energy 1.2 10e-15 -100e-15 2]} 4.56e-14

set dfrbp [dict get $kit_compare::flipflops dfrbp]

proc flipflop_results {fuvote kit} {
    lassign $fuvote rise fall
    lassign $kit kit_rise kit_fall
    dict create \
        fuv_dfrbp_1    [dict create rise $rise fall $fall energy 40e-15 \
                            leakage {400e-12 600e-12}] \
        sg13g2_dfrbp_1 [dict create rise $kit_rise fall $kit_fall energy 50e-15 \
                            leakage {500e-12 500e-12}]
}

proc clock_lines {fuvote kit} {
    global dfrbp
    lsearch -all -inline -glob [kit_compare::flipflop_report $dfrbp \
                                    [flipflop_results $fuvote $kit]] dfrbp_clk_q_*
}

test flipflop_report_all {
    kit_compare::flipflop_report $dfrbp [flipflop_results {300e-12 200e-12} {200e-12 200e-12}]
} [list \
    "fuv_dfrbp_1_clk_q_rise_ps = 300" "fuv_dfrbp_1_clk_q_fall_ps = 200" \
    "fuv_dfrbp_1_energy_fJ = 40" "fuv_dfrbp_1_leakage_pW = 500" \
    "sg13g2_dfrbp_1_clk_q_rise_ps = 200" "sg13g2_dfrbp_1_clk_q_fall_ps = 200" \
    "sg13g2_dfrbp_1_energy_fJ = 50" "sg13g2_dfrbp_1_leakage_pW = 500" \
    "dfrbp_clk_q_rise_ratio = 1.5" "dfrbp_clk_q_fall_ratio = 1" "dfrbp_clk_q_ratio = 1.5" \
    "dfrbp_energy_ratio = 0.8" "dfrbp_leakage_ratio = 1"]
# fuv_dfrbp_1 is 1.5 times slower on one edge alone, so the ratio is 1.5
# in either order, where mean delays would give 1.25.
test flipflop_report_slow_rise {clock_lines {300e-12 200e-12} {200e-12 200e-12}} \
    {{dfrbp_clk_q_rise_ratio = 1.5} {dfrbp_clk_q_fall_ratio = 1} {dfrbp_clk_q_ratio = 1.5}}
test flipflop_report_slow_fall {clock_lines {200e-12 300e-12} {200e-12 200e-12}} \
    {{dfrbp_clk_q_rise_ratio = 1} {dfrbp_clk_q_fall_ratio = 1.5} {dfrbp_clk_q_ratio = 1.5}}
test flipflop_report_faster_rise {clock_lines {150e-12 180e-12} {200e-12 200e-12}} \
    {{dfrbp_clk_q_rise_ratio = 0.75} {dfrbp_clk_q_fall_ratio = 0.9} {dfrbp_clk_q_ratio = 0.9}}
test flipflop_report_faster_fall {clock_lines {180e-12 150e-12} {200e-12 200e-12}} \
    {{dfrbp_clk_q_rise_ratio = 0.9} {dfrbp_clk_q_fall_ratio = 0.75} {dfrbp_clk_q_ratio = 0.9}}
test flipflop_report_missing_design {
    message {kit_compare::flipflop_report $dfrbp \
                 [dict remove [flipflop_results {1e-10 1e-10} {1e-10 1e-10}] sg13g2_dfrbp_1]}
} "kit_compare: no results for sg13g2_dfrbp_1"
test flipflop_report_zero_kit_fall {
    message {clock_lines {200e-12 200e-12} {200e-12 0}}
} "kit_compare: the kit figure of dfrbp_clk_q_fall_ratio is 0, not positive"
test flipflop_report_garbled_rise {
    message {clock_lines {nan 200e-12} {200e-12 200e-12}}
} "kit_compare: fuv_dfrbp_1 rise is 'nan', not a number"
test flipflop_report_no_leakage {
    set results [flipflop_results {1e-10 1e-10} {1e-10 1e-10}]
    dict set results fuv_dfrbp_1 leakage {}
    message {kit_compare::flipflop_report $dfrbp $results}
} "kit_compare: no values for fuv_dfrbp_1 leakage"

# ----------------------------------------------------------------------------
# Flip-flop waveforms and decks
# ----------------------------------------------------------------------------

# A rise of 161 ps and a fall of 150 ps, so that a swap shows.
test waveform_edges {kit_compare::waveform 1 {{1e-10 0} {2e-9 1}} 161e-12 150e-12} \
    "pwl(0 {vdd} 1e-10 {vdd} 2.5e-10 0 2e-09 0 2.161e-09 {vdd})"
test waveform_held {kit_compare::waveform 0 {} 161e-12 150e-12} "pwl(0 0)"

# Hold 1702 ps, period 161 + 1702 + 161 + 1702 = 3726 ps. RESET_B rises
# at 100 + 161 + 1702 = 1963 ps, the first clock at 1963 + 161 + 1702 =
# 3826 ps, and D moves 161 + 1702 + 161 + 851 = 2875 ps after each clock.
set clocking [kit_compare::clocking 96.6e-12 23.4e-15 {rise {20 80} fall {20 80}}]
test clocking_datasheet_point {
    dict map {key value} [dict remove $clocking cycles] {
        lmap item $value {format %.6g [expr {$item * 1e12}]}
    }
} {rise 161 fall 161 hold 1702 start 100 release 1963 clocks {3826 7552 11278}\
   data {6701 10427 14153} window 6701 stop 14153 step 3.22}
test clocking_cycles {dict get $clocking cycles} 2
# A fall between 10 % and 90 % ramps in 120.75 ps, 40.25 ps less than a
# rise, so each edge moves 40.25 ps earlier for every fall before it.
test clocking_uneven_ramps {
    set uneven [kit_compare::clocking 96.6e-12 23.4e-15 {rise {20 80} fall {10 90}}]
    lmap key {fall release clocks stop} {
        lmap item [dict get $uneven $key] {format %.7g [expr {$item * 1e12}]}
    }
} {120.75 1922.75 {3785.75 7471.5 11157.25} 13992}

# D loads at 3826 ps and CLK rises at 3826 + 161 + 1702 = 5689 ps. Each
# hold adds 161 ps and 10 us.
set holding [kit_compare::holding $clocking]
proc nanoseconds {edges} {
    lmap edge $edges {format "%.9g %d" [expr {[lindex $edge 0] * 1e9}] [lindex $edge 1]}
}
test holding_ends {
    lmap end [dict get $holding ends] {format %.9g [expr {$end * 1e9}]}
} {10005.85 20006.011 30006.172 40006.333}
test holding_ticks {nanoseconds [dict get $holding ticks]} {{5.689 1} {20006.011 0}}
test holding_moves_0 {nanoseconds [dict get $holding moves 0]} {{10005.85 1} {30006.172 0}}
test holding_moves_1 {nanoseconds [dict get $holding moves 1]} \
    {{3.826 1} {10005.85 0} {30006.172 1}}

set clocked_lines [split [kit_compare::clocked_deck "kit comparison dfrbp" /h.spice \
                              {/a.spice /b.spice} $dfrbp 1.2 23.4e-15 $clocking] \n]

test clocked_deck_head {lrange $clocked_lines 0 3} \
    {{* kit comparison dfrbp} {.include "/h.spice"} {.include "/a.spice"} {.include "/b.spice"}}
test clocked_deck_copy {
    set start [lsearch -exact $clocked_lines "* sg13g2_dfrbp_1, clocked"]
    lrange $clocked_lines $start+1 $start+7
} {{vvdd_d2 vdd_d2 0 {vdd}}\
   {vclk_d2 clk_d2 0 pwl(0 0 3.826e-09 0 3.987e-09 {vdd} 5.689e-09 {vdd} 5.85e-09 0\
 7.552e-09 0 7.713e-09 {vdd} 9.415e-09 {vdd} 9.576e-09 0 1.1278e-08 0 1.1439e-08 {vdd}\
 1.3141e-08 {vdd} 1.3302e-08 0)}\
   {vd_d2 d_d2 0 pwl(0 0 6.701e-09 0 6.862e-09 {vdd} 1.0427e-08 {vdd} 1.0588e-08 0)}\
   {vreset_b_d2 reset_b_d2 0 pwl(0 {vdd} 1e-10 {vdd} 2.61e-10 0 1.963e-09 0 2.124e-09 {vdd})}\
   {x1_d2 q_d2 q_n_d2 clk_d2 d_d2 reset_b_d2 vdd_d2 0 sg13g2_dfrbp_1}\
   {cload_q_d2 q_d2 0 2.34e-14} {cload_q_n_d2 q_n_d2 0 2.34e-14}}
test clocked_deck_run {lindex $clocked_lines [lsearch -regexp $clocked_lines {^tran }]} \
    "tran 3.22e-12 1.4153e-08 0 3.22e-12"
test clocked_deck_measures {
    set first [lsearch -regexp $clocked_lines {^meas tran rise_d2 }]
    lrange $clocked_lines $first $first+4
} [list \
    "meas tran rise_d2 trig v(clk_d2) val=0.6 rise=1 td=7.552e-09\
        targ v(q_d2) val=0.6 rise=1 td=7.552e-09" \
    "meas tran fall_d2 trig v(clk_d2) val=0.6 rise=1 td=1.1278e-08\
        targ v(q_d2) val=0.6 fall=1 td=1.1278e-08" \
    "meas tran charge_d2 integ i(vvdd_d2) from=6.701e-09 to=1.4153e-08" \
    "meas tran reset_q_d2 find v(q_d2) at=3.826e-09" \
    "meas tran one_q_d2 find v(q_d2) at=1.1278e-08"]
test clocked_deck_echoes {
    lsearch -all -inline -regexp $clocked_lines {^echo "d1\.}
} [list {echo "d1.rise = $&rise_d1"} {echo "d1.fall = $&fall_d1"} \
       {echo "d1.charge = $&charge_d1"} \
       {echo "d1.reset.q = $&reset_q_d1"} {echo "d1.one.q = $&one_q_d1"} \
       {echo "d1.zero.q = $&zero_q_d1"} {echo "d1.reset.q_n = $&reset_q_n_d1"} \
       {echo "d1.one.q_n = $&one_q_n_d1"} {echo "d1.zero.q_n = $&zero_q_n_d1"}]

set leakage_lines [split [kit_compare::leakage_deck "kit comparison dfrbp, leakage" /h.spice \
                              {/a.spice /b.spice} $dfrbp 23.4e-15 $holding] \n]

test leakage_deck_copy {
    set start [lsearch -exact $leakage_lines "* fuv_dfrbp_1, holding 1"]
    lrange $leakage_lines $start+2 $start+3
} {{vclk_d1h1 clk_d1h1 0 pwl(0 0 5.689e-09 0 5.85e-09 {vdd} 2.0006011e-05 {vdd}\
 2.0006172e-05 0)}\
   {vd_d1h1 d_d1h1 0 pwl(0 0 3.826e-09 0 3.987e-09 {vdd} 1.000585e-05 {vdd} 1.0006011e-05 0\
 3.0006172e-05 0 3.0006333e-05 {vdd})}}
test leakage_deck_run {
    set first [lsearch -exact $leakage_lines .control]
    lrange $leakage_lines $first+1 $first+3
} {{set num_threads=1} {option method=gear} {tran 1e-08 4.0006333e-05}}
# Four holds of two stored values in two designs, four measures each.
test leakage_deck_counts {
    list [llength [lsearch -all -regexp $leakage_lines {^meas tran }]] \
        [llength [lsearch -all -regexp $leakage_lines {^echo "d\d\.h}]] \
        [llength [lsearch -all -regexp $leakage_lines {^x1_}]]
} {64 64 4}
test leakage_deck_measures {
    set first [lsearch -regexp $leakage_lines {^let power_d2h0 }]
    lrange $leakage_lines $first $first+4
} [list \
    "let power_d2h0 = -(v(vdd_d2h0) * i(vvdd_d2h0) + v(clk_d2h0) * i(vclk_d2h0)\
 + v(d_d2h0) * i(vd_d2h0) + v(reset_b_d2h0) * i(vreset_b_d2h0))" \
    "meas tran power_d2h0s0 avg power_d2h0 from=9.00585e-06 to=1.000585e-05" \
    "meas tran before_d2h0s0 avg power_d2h0 from=8.00585e-06 to=9.00585e-06" \
    "meas tran q_d2h0s0 find v(q_d2h0) at=9.00585e-06" \
    "meas tran q_n_d2h0s0 find v(q_n_d2h0) at=9.00585e-06"]

# ----------------------------------------------------------------------------
# Flip-flop results from printed figures
# ----------------------------------------------------------------------------

set one_flipflop [dict create designs [dict create \
    fuv_dfrbp_1 {{x1 Q Q_N CLK D RESET_B VDD VSS fuv_dfrbp_1}}] ratios {}]
set clocked_printed {
supply = 1.2
d1.rise = 2.94407E-10
d1.fall = 2.73521E-10
d1.charge = -1.29948E-13
d1.reset.q = 5.28677E-08
d1.one.q = 1.2
d1.zero.q = 5.27681E-08
d1.reset.q_n = 1.2
d1.one.q_n = 5.89022E-08
d1.zero.q_n = 1.2
}

proc clocked {printed} {
    global one_flipflop clocking
    kit_compare::clocked_results [ngspice::figures $printed] $one_flipflop 1.2 23.4e-15 \
        $clocking DECK
}

# A run of the stand-in at tt. 1.2 V * 129.948 fC / 2 = 77.969 fJ, less
# 23.4 fF * 1.44 V2 = 33.696 fJ, leaves 44.273 fJ.
test clocked_good {
    dict map {key value} [dict get [clocked $clocked_printed] fuv_dfrbp_1] {format %.5g $value}
} {rise 2.9441e-10 fall 2.7352e-10 energy 4.4273e-14}
test clocked_missing_figure {
    message {clocked [regsub -line {^d1\.fall.*$} $clocked_printed ""]}
} "ngspice: DECK printed no d1.fall"
test clocked_garbled_figure {
    message {clocked [string map {"d1.charge = -1.29948E-13" "d1.charge = -1.2.9E-13"} \
                          $clocked_printed]}
} "ngspice: DECK printed no d1.charge"
test clocked_wrong_supply {
    message {clocked [string map {"supply = 1.2" "supply = 1.08"} $clocked_printed]}
} "kit_compare: DECK ran at a supply of 1.08 V, the corner's is 1.2 V"
test clocked_level_inside {
    llength [clocked [string map {"d1.one.q = 1.2" "d1.one.q = 1.1881"} $clocked_printed]]
} 2
test clocked_level_past {
    message {clocked [string map {"d1.one.q = 1.2" "d1.one.q = 1.1879"} $clocked_printed]}
} "kit_compare: fuv_dfrbp_1 Q after capturing 1 is at 1.188 V, not at logic 1"
test clocked_not_reset {
    message {clocked [string map {"d1.reset.q = 5.28677E-08" "d1.reset.q = 1.2"} \
                          $clocked_printed]}
} "kit_compare: fuv_dfrbp_1 Q after the reset pulse is at 1.2 V, not at logic 0"
test clocked_stuck_q_n {
    message {clocked [string map {"d1.zero.q_n = 1.2" "d1.zero.q_n = 0"} $clocked_printed]}
} "kit_compare: fuv_dfrbp_1 Q_N after capturing 0 is at 0 V, not at logic 1"
test clocked_negative_delay {
    message {clocked [string map {"d1.rise = 2.94407E-10" "d1.rise = -1E-12"} \
                          $clocked_printed]}
} "kit_compare: fuv_dfrbp_1 has a clock to Q rise of -1E-12 s"

# Powers of 1 nW to 8 nW, the same over both tails.
proc held_printed {} {
    set lines [list "supply = 1.2"]
    set power 0
    foreach value {0 1} {
        foreach hold {0 1 2 3} {
            incr power
            lappend lines "d1.h$value.s$hold.power = ${power}E-09" \
                "d1.h$value.s$hold.before = ${power}E-09" \
                "d1.h$value.s$hold.q = [expr {$value ? 1.2 : 0}]" \
                "d1.h$value.s$hold.q_n = [expr {$value ? 0 : 1.2}]"
        }
    }
    return [join $lines \n]
}

proc held {printed} {
    global one_flipflop holding
    kit_compare::leakage_results [ngspice::figures $printed] $one_flipflop 1.2 $holding DECK
}

test held_good {held [held_printed]} \
    {fuv_dfrbp_1 {1E-09 2E-09 3E-09 4E-09 5E-09 6E-09 7E-09 8E-09}}
test held_missing_figure {
    message {held [regsub -line {^d1\.h1\.s2\.before.*$} [held_printed] ""]}
} "ngspice: DECK printed no d1.h1.s2.before"
test held_garbled_figure {
    message {held [string map {"d1.h0.s3.power = 4E-09" "d1.h0.s3.power = 4E-0.9"} \
                       [held_printed]]}
} "ngspice: DECK printed no d1.h0.s3.power"
# The drift limit is 0.5 % of the last tail, 20 pW on 4 nW.
test held_drift_inside {
    llength [held [string map {"d1.h0.s3.before = 4E-09" "d1.h0.s3.before = 4.0199E-09"} \
                       [held_printed]]]
} 2
test held_drift_falling_past {
    message {held [string map {"d1.h0.s3.before = 4E-09" "d1.h0.s3.before = 4.0201E-09"} \
                       [held_printed]]}
} "kit_compare: fuv_dfrbp_1 storing 0, CLK low, D back drew 4.02e-09 W and then 4e-09 W,\
   not settled"
test held_drift_rising_past {
    message {held [string map {"d1.h1.s0.before = 5E-09" "d1.h1.s0.before = 4.9749E-09"} \
                       [held_printed]]}
} "kit_compare: fuv_dfrbp_1 storing 1, CLK high, D the same drew 4.975e-09 W and then\
   5e-09 W, not settled"
test held_lost_state {
    message {held [string map {"d1.h1.s1.q = 1.2" "d1.h1.s1.q = 0"} [held_printed]]}
} "kit_compare: fuv_dfrbp_1 storing 1, CLK high, D moved, Q is at 0 V, not at logic 1"

# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

# fuv_inv_2 on transistor models that no kit has.
set nokit_netlist [write_file nokit_inv_2.spice [join {
    "* fuv_inv_2 on models of no kit"
    ".subckt fuv_inv_2 Y A VDD VSS"
    "X0 Y A VSS VSS nokit_lv_nmos w=0.74u l=0.13u"
    "X1 Y A VDD VDD nokit_lv_pmos w=1.12u l=0.13u"
    ".ends fuv_inv_2" ""} \n]]
set nokit_header [write_file nokit_header.spice [join [list \
    "* nokit" \
    ".lib [file join [ngspice::pdk_root] nokit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
    ".temp 25" \
    ".param vdd=1.2" ""] \n]]

test measure_unknown_models {
    set folder [file join $scratch unknown_models]
    file mkdir $folder
    string match "ngspice: kit_compare_nokit.sp*" [message {kit_compare::measure $folder nokit \
        $single $header [list $nokit_netlist] 1.2 23.4e-15 $timing}]
} 1

# ----------------------------------------------------------------------------
# Bench as a script
# ----------------------------------------------------------------------------

# One netlist of the cells named, as signoff hands the bench: the kit
# cells and fuvote cells from build/extracted, fuv_dfrbp_1 from the
# schematic stand-in, so that these tests do not wait on its layout and
# the plain deck below runs the same netlist.
proc combined {name cells} {
    global extracted standin
    set paths {}
    foreach cell $cells {
        if {$cell eq "fuv_dfrbp_1"} {
            lappend paths $standin
        } else {
            lappend paths [file join $extracted $cell.spice]
        }
    }
    return [concatenated $name $paths]
}

proc concatenated {name paths} {
    set text ""
    foreach path $paths {
        set handle [open [need $path]]
        append text [read $handle] \n
        close $handle
    }
    return [write_file $name $text]
}

set inverter_cells {fuv_inv_2 sg13g2_inv_1 sg13g2_inv_2}
set every_cell {fuv_inv_2 sg13g2_inv_1 sg13g2_inv_2 fuv_maj3_1 sg13g2_and2_1 sg13g2_or2_1
                sg13g2_a21o_1 fuv_dfrbp_1 sg13g2_dfrbp_1}

# Run the bench as signoff does, with the settings given over those of a
# tt run of the inverter comparison. A setting of "" leaves the variable
# out. The settings go through env(1), because ngspice::with_environment
# leaves this interpreter's env array cut off from the process
# environment.
proc run_bench {folder settings {labels inv}} {
    global root header scratch inverter_cells
    set path [file join $scratch $folder]
    file mkdir $path
    set values [dict create SIGNOFF_DIR $path SIGNOFF_HEADER $header \
                    SIGNOFF_NETLIST [once combined inverters.spice $inverter_cells] \
                    SIGNOFF_CORNER tt SIGNOFF_VDD 1.20 SIGNOFF_TEMP 25]
    set unset {}
    set assigned {}
    dict for {name value} [dict merge $values $settings] {
        if {$value eq ""} {
            lappend unset -u $name
        } else {
            lappend assigned $name=$value
        }
    }
    set status [catch {exec env {*}$unset {*}$assigned tclsh \
                           [file join $root benches kit_compare.tcl] {*}$labels} output]
    return [list $status [string map [list $scratch SCRATCH] $output]]
}

test script_no_folder {
    lassign [run_bench no_folder {SIGNOFF_DIR ""}] status output
    list $status [string match "kit_compare: SIGNOFF_DIR is not set*" $output]
} {1 1}
test script_no_supply {
    lassign [run_bench no_supply {SIGNOFF_VDD ""}] status output
    list $status [string match "kit_compare: SIGNOFF_VDD is not set*" $output]
} {1 1}
test script_garbled_supply {
    lassign [run_bench garbled_supply {SIGNOFF_VDD 1.2V}] status output
    list $status [string match "kit_compare: SIGNOFF_VDD is '1.2V', not a supply*" $output]
} {1 1}
test script_nan_supply {
    lassign [run_bench nan_supply {SIGNOFF_VDD nan}] status output
    list $status [string match "kit_compare: SIGNOFF_VDD is 'nan', not a supply*" $output]
} {1 1}
test script_no_comparison {
    lassign [run_bench no_comparison {} {}] status output
    list $status [string match "kit_compare: name the comparisons to run*" $output]
} {1 1}
test script_missing_netlist {
    lassign [run_bench missing_netlist [list SIGNOFF_NETLIST [file join $scratch none.spice]]] \
        status output
    list $status [string match "kit_compare: no readable netlist SCRATCH/none.spice*" $output]
} {1 1}
test script_missing_flipflop {
    lassign [run_bench missing_flipflop [list SIGNOFF_NETLIST [once combined inverters.spice \
                                                                  $inverter_cells]] dfrbp] \
        status output
    list $status [string match "kit_compare: SCRATCH/inverters.spice holds no subcircuit\
        fuv_dfrbp_1, sg13g2_dfrbp_1;*" $output]
} {1 1}
test script_unknown_models {
    set path [concatenated unknown_models.spice [list $nokit_netlist \
        [file join $extracted sg13g2_inv_1.spice] [file join $extracted sg13g2_inv_2.spice]]]
    lassign [run_bench unknown_models [list SIGNOFF_NETLIST $path]] status output
    list $status [string match "ngspice: kit_compare_inv_tt.sp*" $output]
} {1 1}
test script_wrong_kit {
    lassign [run_bench wrong_kit [list SIGNOFF_HEADER $nokit_header]] status output
    list $status [string match "ngspice: kit_compare_inv_tt.sp*" $output]
} {1 1}
test script_wrong_supply {
    lassign [run_bench wrong_supply {SIGNOFF_VDD 1.08}] status output
    list $status [string match "kit_compare: kit_compare_inv_tt.sp ran at a supply of 1.2 V,\
        the corner's is 1.08 V*" $output]
} {1 1}

# Every comparison in one run, as the two benches of the configuration
# split them.
proc bench_figures {} {
    global every_cell
    lassign [run_bench tt [list SIGNOFF_NETLIST [combined every.spice $every_cell]] \
                 {inv maj3 dfrbp}] status output
    if {$status} {
        error "bench failed: $output"
    }
    set figures [ngspice::figures $output]
    if {[llength [split [string trim $output] \n]] != [dict size $figures]} {
        error "bench printed a line that is not a figure: $output"
    }
    return $figures
}

proc printed {name} {
    set figures [once bench_figures]
    if {![dict exists $figures $name]} {
        error "bench printed no $name"
    }
    return [dict get $figures $name]
}

# Printed figures carry four digits, so a ratio and the quotient of its
# printed figures can be 0.15 % apart.
proc printed_ratio {label key fuvote kit unit} {
    set ratio [printed ${label}_${key}_ratio]
    set quotient [expr {[printed ${fuvote}_${key}_$unit] / [printed ${kit}_${key}_$unit]}]
    if {abs($ratio - $quotient) > 2e-3 * $quotient} {
        error "${label}_${key}_ratio is $ratio, the printed figures give $quotient"
    }
    return ok
}

test script_figure_count {dict size [once bench_figures]} 47
foreach {label fuvote kit} {
    inv_2 fuv_inv_2  sg13g2_inv_2
    inv_1 fuv_inv_2  sg13g2_inv_1
    maj3  fuv_maj3_1 kit_maj3
} {
    foreach {key unit} {delay ps energy fJ leakage pW} {
        test script_${label}_${key}_ratio [list printed_ratio $label $key $fuvote $kit $unit] ok
    }
}
foreach {key unit} {clk_q_rise ps clk_q_fall ps energy fJ leakage pW} {
    test script_dfrbp_${key}_ratio \
        [list printed_ratio dfrbp $key fuv_dfrbp_1 sg13g2_dfrbp_1 $unit] ok
}
test script_dfrbp_clk_q_is_greater {
    expr {[printed dfrbp_clk_q_ratio]
          == max([printed dfrbp_clk_q_rise_ratio], [printed dfrbp_clk_q_fall_ratio])}
} 1
foreach design {fuv_inv_2 sg13g2_inv_1 sg13g2_inv_2 fuv_maj3_1 kit_maj3} {
    test script_${design}_delay_is_mean [list apply {{design} {
        set mean [expr {([printed ${design}_rise_ps] + [printed ${design}_fall_ps]) / 2}]
        expr {abs([printed ${design}_delay_ps] - $mean) <= 1e-3 * $mean}
    }} $design] 1
}

# ----------------------------------------------------------------------------
# Kit Liberty as a second source
# ----------------------------------------------------------------------------

set and2 [dict create inputs {A B} output X function "A & B" \
              designs [dict create sg13g2_and2_1 {{x1 X A B VDD VSS sg13g2_and2_1}}] ratios {}]

# The bench's own inverter comparison and sg13g2_and2_1 alone, at tt.
proc measured {label comparison cells} {
    global scratch header extracted kit_path
    set files {}
    foreach cell $cells {
        lappend files [need [file join $extracted $cell.spice]]
    }
    set timing [kit_compare::timing $kit_compare::slew $kit_compare::load \
                    [kit_compare::thresholds [liberty::read [need $kit_path] sg13g2_inv_1]]]
    set folder [file join $scratch $label]
    file mkdir $folder
    return [kit_compare::measure $folder $label $comparison [need $header] $files 1.2 \
                $kit_compare::load $timing]
}

# Delays in s of the case with pin pulsed, as {rise fall}.
proc simulated {design pin} {
    global inverter and2
    if {$design eq "sg13g2_and2_1"} {
        set results [once measured and2 $and2 sg13g2_and2_1]
    } else {
        set results [once measured inv $inverter {fuv_inv_2 sg13g2_inv_1 sg13g2_inv_2}]
    }
    foreach case [dict get $results $design cases] {
        if {[dict get $case pin] eq $pin} {
            return [list [dict get $case rise] [dict get $case fall]]
        }
    }
    error "no case of $design with $pin pulsed"
}

proc kit_library {} {
    global kit_path
    liberty::read [need $kit_path] {sg13g2_inv_1 sg13g2_inv_2 sg13g2_and2_1 sg13g2_dfrbp_1}
}

# Kit table delays in s at the datasheet point, as {rise fall}. The
# sg13g2_inv_2 tables are indexed by 1 fF and 46.8 fF, so 23.4 fF is
# interpolated.
proc stated {cell output pin} {
    set library [once kit_library]
    set timings [liberty::timings [liberty::cell $library $cell] $output $pin]
    set scale [liberty::scale $library time]
    set slew [expr {$kit_compare::slew * 1e9}]
    set load [expr {$kit_compare::load * 1e12}]
    return [list [expr {[liberty::largest $timings cell_rise $slew $load] * $scale}] \
                [expr {[liberty::largest $timings cell_fall $slew $load] * $scale}]]
}

proc agree {what simulated stated limit {source "kit Liberty"}} {
    set apart [expr {abs($simulated - $stated) / $stated}]
    if {$apart > $limit} {
        error [format "%s: simulated %.4g, %s %.4g, %.1f %% apart, limit %g %%" \
                   $what $simulated $source $stated [expr {100 * $apart}] [expr {100 * $limit}]]
    }
    return ok
}

proc rejected {args} {
    if {![catch {agree {*}$args} message]} {
        return passed
    }
    return caught
}

# The kit tables read slower than these runs at real loads. At 1 fF both
# inverters agreed within 3.5 %, at 46.8 fF the tables were 8 % to 15 %
# above, and the kit's own schematic netlists ran within 0.6 % of the
# extracted ones, so the gap lies in the kit's characterisation. At the
# datasheet point sg13g2_inv_1 ran 9 % and 13 % below its tables and
# sg13g2_and2_1 7 % below. sg13g2_inv_2 ran up to 3.5 % above, because
# its tables jump from 1 fF to 46.8 fF and a straight line between those
# points reads 10 % low on these runs. The delay limit is 15 %, which a
# factor of 2 cannot meet.
#
# Inverter rise and fall differ by only 6 % to 12 %, so a swap of rise and
# fall hides within 15 %. Rise over fall catches it: it came within 4 % of
# the kit's for every cell and moves by 12 % or more when swapped. That
# limit is 5 %.
foreach {design cell output pin} {
    sg13g2_inv_1  sg13g2_inv_1  Y A
    sg13g2_inv_2  sg13g2_inv_2  Y A
    sg13g2_and2_1 sg13g2_and2_1 X A
} {
    test kit_${cell}_rise [list apply {{design cell output pin} {
        agree "$cell rise" [lindex [simulated $design $pin] 0] \
            [lindex [stated $cell $output $pin] 0] $::delay_limit
    }} $design $cell $output $pin] ok
    test kit_${cell}_fall [list apply {{design cell output pin} {
        agree "$cell fall" [lindex [simulated $design $pin] 1] \
            [lindex [stated $cell $output $pin] 1] $::delay_limit
    }} $design $cell $output $pin] ok
    test kit_${cell}_rise_over_fall [list apply {{design cell output pin} {
        lassign [simulated $design $pin] rise fall
        lassign [stated $cell $output $pin] kit_rise kit_fall
        agree "$cell rise over fall" [expr {$rise / $fall}] [expr {$kit_rise / $kit_fall}] \
            $::rise_fall_limit
    }} $design $cell $output $pin] ok

    test kit_${cell}_doubled [list apply {{design cell output pin} {
        list [rejected "$cell rise" [expr {2 * [lindex [simulated $design $pin] 0]}] \
                  [lindex [stated $cell $output $pin] 0] $::delay_limit] \
            [rejected "$cell fall" [expr {[lindex [simulated $design $pin] 1] / 2}] \
                 [lindex [stated $cell $output $pin] 1] $::delay_limit]
    }} $design $cell $output $pin] {caught caught}
    test kit_${cell}_swapped [list apply {{design cell output pin} {
        lassign [simulated $design $pin] rise fall
        lassign [stated $cell $output $pin] kit_rise kit_fall
        rejected "$cell rise over fall" [expr {$fall / $rise}] [expr {$kit_rise / $kit_fall}] \
            $::rise_fall_limit
    }} $design $cell $output $pin] caught
}

# The bench prints the inverter figures of the same run in ps.
test kit_inverter_figures_printed {
    set result {}
    foreach design {sg13g2_inv_1 sg13g2_inv_2} {
        lassign [simulated $design A] rise fall
        lappend result [expr {abs([printed ${design}_rise_ps] - $rise * 1e12) < 0.1}] \
            [expr {abs([printed ${design}_fall_ps] - $fall * 1e12) < 0.1}]
    }
    set result
} {1 1 1 1}

# ----------------------------------------------------------------------------
# Flip-flop second sources
# ----------------------------------------------------------------------------

# The stand-in alone in a deck of its own: pulse sources with a 4 ns
# period, D moved while CLK is high, RESET_B low from the start, and the
# energy taken over four cycles from 4.8 ns to 20.8 ns, less one 23.4 fF
# C V^2 a cycle. A step of 2 ps stopped on a time step too small at a D
# edge, and 1 ps ran.
proc plain {} {
    global scratch header standin
    file mkdir [file join $scratch plain]
    write_file plain/plain_dfrbp.sp [join [list \
        "* fuv_dfrbp_1 stand-in, clock to Q and energy" \
        ".include \"[need $header]\"" \
        ".include \"[need $standin]\"" \
        "vvdd vdd 0 1.2" \
        "vreset reset_b 0 pwl(0 0 1n 0 1.161n 1.2)" \
        "vclk clk 0 pulse(0 1.2 3n 161p 161p 1.839n 4n)" \
        "vd d 0 pulse(0 1.2 4.9n 161p 161p 3.839n 8n)" \
        "x1 q q_n clk d reset_b vdd 0 fuv_dfrbp_1" \
        "cq q 0 23.4f" \
        "cqn q_n 0 23.4f" \
        ".tran 1p 21n" \
        ".measure tran rise trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1" \
        ".measure tran fall trig v(clk) val=0.6 rise=3 targ v(q) val=0.6 fall=1" \
        ".measure tran charge integ i(vvdd) from=4.8n to=20.8n" \
        ".end" ""] \n]
    set output [ngspice::run [file join $scratch plain] plain_dfrbp.sp]
    set figures [dict create]
    foreach key {rise fall charge} {
        if {![regexp -line "^$key\\s+=\\s+(\\S+)" $output -> value]
            || ![string is double -strict $value]} {
            error "the plain deck printed no $key"
        }
        dict set figures $key $value
    }
    dict set figures energy [expr {-1.2 * [dict get $figures charge] / 4 - 23.4e-15 * 1.44}]
    return $figures
}

proc plain_figure {key} {
    dict get [once plain] $key
}

proc bench_seconds {name} {
    expr {[printed $name] * 1e-12}
}

# Both decks ran the stand-in within 0.02 % on delay and 0.5 % on energy.
# Its rise and fall differ by 7.6 %, so a swap fails the 1 % limit.
test plain_dfrbp_rise {
    agree "fuv_dfrbp_1 clock to Q rise" [bench_seconds fuv_dfrbp_1_clk_q_rise_ps] \
        [plain_figure rise] $plain_delay_limit "plain deck"
} ok
test plain_dfrbp_fall {
    agree "fuv_dfrbp_1 clock to Q fall" [bench_seconds fuv_dfrbp_1_clk_q_fall_ps] \
        [plain_figure fall] $plain_delay_limit "plain deck"
} ok
test plain_dfrbp_swapped {
    list [rejected rise [bench_seconds fuv_dfrbp_1_clk_q_fall_ps] [plain_figure rise] \
              $plain_delay_limit] \
        [rejected fall [bench_seconds fuv_dfrbp_1_clk_q_rise_ps] [plain_figure fall] \
             $plain_delay_limit]
} {caught caught}
test plain_dfrbp_doubled {
    list [rejected rise [expr {2 * [bench_seconds fuv_dfrbp_1_clk_q_rise_ps]}] \
              [plain_figure rise] $plain_delay_limit] \
        [rejected fall [expr {[bench_seconds fuv_dfrbp_1_clk_q_fall_ps] / 2}] \
             [plain_figure fall] $plain_delay_limit]
} {caught caught}
test plain_dfrbp_energy {
    agree "fuv_dfrbp_1 energy" [expr {[printed fuv_dfrbp_1_energy_fJ] * 1e-15}] \
        [plain_figure energy] $plain_energy_limit "plain deck"
} ok
test plain_dfrbp_energy_doubled {
    set energy [expr {[printed fuv_dfrbp_1_energy_fJ] * 1e-15}]
    list [rejected energy [expr {2 * $energy}] [plain_figure energy] $plain_energy_limit] \
        [rejected energy [expr {$energy / 2}] [plain_figure energy] $plain_energy_limit]
} {caught caught}

# Kit table clock to Q of sg13g2_dfrbp_1 in s, as {rise fall}.
proc stated_flipflop {} {
    set library [once kit_library]
    set timings [liberty::required_timings [liberty::cell $library sg13g2_dfrbp_1] Q CLK \
                     rising_edge]
    set scale [liberty::scale $library time]
    set slew [expr {$kit_compare::slew * 1e9}]
    set load [expr {$kit_compare::load * 1e12}]
    return [list [expr {[liberty::largest $timings cell_rise $slew $load] * $scale}] \
                [expr {[liberty::largest $timings cell_fall $slew $load] * $scale}]]
}

# Mean of the kit's leakage_power groups over the eight states of CLK, D
# and Q with RESET_B high, in W. Each state must match exactly one group.
proc stated_flipflop_leakage {} {
    set library [once kit_library]
    set groups [liberty::leakage_states [liberty::cell $library sg13g2_dfrbp_1]]
    set sum 0.0
    foreach clk {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                set state [dict create CLK $clk D $data RESET_B 1 Q $stored Q_N [expr {!$stored}]]
                set found {}
                foreach group $groups {
                    lassign $group when value
                    if {$when ne "" && [liberty::evaluate $when $state]} {
                        lappend found $value
                    }
                }
                if {[llength $found] != 1} {
                    error "kit Liberty has [llength $found] leakage groups for $state"
                }
                set sum [expr {$sum + [lindex $found 0]}]
            }
        }
    }
    return [expr {$sum / 8 * [liberty::scale $library leakage_power]}]
}

# At tt the run was 12 % below the tables on rise, 7 % on fall and 10 %
# on leakage, in the same sense as the inverters above. Rise and fall of
# sg13g2_dfrbp_1 differ by only 3.6 % in these runs, so the swap check is
# the one on the stand-in, which runs through the same measures.
test kit_dfrbp_rise {
    agree "sg13g2_dfrbp_1 clock to Q rise" [bench_seconds sg13g2_dfrbp_1_clk_q_rise_ps] \
        [lindex [once stated_flipflop] 0] $delay_limit
} ok
test kit_dfrbp_fall {
    agree "sg13g2_dfrbp_1 clock to Q fall" [bench_seconds sg13g2_dfrbp_1_clk_q_fall_ps] \
        [lindex [once stated_flipflop] 1] $delay_limit
} ok
test kit_dfrbp_doubled {
    list [rejected rise [expr {2 * [bench_seconds sg13g2_dfrbp_1_clk_q_rise_ps]}] \
              [lindex [once stated_flipflop] 0] $delay_limit] \
        [rejected fall [expr {[bench_seconds sg13g2_dfrbp_1_clk_q_fall_ps] / 2}] \
             [lindex [once stated_flipflop] 1] $delay_limit]
} {caught caught}
test kit_dfrbp_leakage {
    agree "sg13g2_dfrbp_1 leakage" [expr {[printed sg13g2_dfrbp_1_leakage_pW] * 1e-12}] \
        [once stated_flipflop_leakage] $leakage_limit
} ok
test kit_dfrbp_leakage_doubled {
    set leakage [expr {[printed sg13g2_dfrbp_1_leakage_pW] * 1e-12}]
    list [rejected leakage [expr {2 * $leakage}] [once stated_flipflop_leakage] $leakage_limit] \
        [rejected leakage [expr {$leakage / 2}] [once stated_flipflop_leakage] $leakage_limit]
} {caught caught}
