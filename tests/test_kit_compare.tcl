# ============================================================================
# test_kit_compare.tcl    kit comparison bench figures, inputs, second source
# ============================================================================

source [file join $root benches kit_compare.tcl]

set bench     [file join $root benches kit_compare.tcl]
set header    [file join $root build char tt header.spice]
set extracted [file join $root build extracted]
set kit_path  [file join [ngspice::pdk_root] {*}$kit_compare::kit_liberty]

# relative limits against the kit Liberty
set delay_limit      0.15
set rise_fall_limit  0.05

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

test netlists_own_and_extracted {
    set own [write_file own.spice "* fuv_inv_2\n"]
    write_file sg13g2_inv_1.spice "* sg13g2_inv_1\n"
    string map [list $scratch SCRATCH] [kit_compare::netlists {fuv_inv_2 sg13g2_inv_1} \
                                            $scratch [dict create fuv_inv_2 $own]]
} {fuv_inv_2 SCRATCH/own.spice sg13g2_inv_1 SCRATCH/sg13g2_inv_1.spice}
test netlists_missing {
    write_file sg13g2_inv_1.spice "* sg13g2_inv_1\n"
    message {kit_compare::netlists {sg13g2_inv_1 fuv_maj3_1 sg13g2_or2_1} $scratch {}}
} "kit_compare: no extracted netlist for fuv_maj3_1 (SCRATCH/fuv_maj3_1.spice),\
   sg13g2_or2_1 (SCRATCH/sg13g2_or2_1.spice); run signoff extract"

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

# Run the bench as signoff does, with the settings given over those of a
# tt run. A setting of "" leaves the variable out. The settings go through
# env(1), because ngspice::with_environment leaves this interpreter's env
# array cut off from the process environment.
proc run_bench {folder settings} {
    global bench header extracted scratch
    set path [file join $scratch $folder]
    file mkdir $path
    set values [dict create SIGNOFF_DIR $path SIGNOFF_HEADER $header \
                    SIGNOFF_NETLIST [file join $extracted fuv_inv_2.spice] \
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
    set status [catch {exec env {*}$unset {*}$assigned tclsh $bench} output]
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
test script_missing_netlist {
    lassign [run_bench missing_netlist [list SIGNOFF_NETLIST [file join $scratch none.spice]]] \
        status output
    list $status [string match "kit_compare: no extracted netlist for fuv_inv_2\
        (SCRATCH/none.spice)*" $output]
} {1 1}
test script_unknown_models {
    lassign [run_bench unknown_models [list SIGNOFF_NETLIST $nokit_netlist]] status output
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

proc bench_figures {} {
    need [file join $::extracted fuv_maj3_1.spice]
    lassign [run_bench tt {}] status output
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

test script_figure_count {dict size [once bench_figures]} 34
foreach {label fuvote kit} {
    inv_2 fuv_inv_2  sg13g2_inv_2
    inv_1 fuv_inv_2  sg13g2_inv_1
    maj3  fuv_maj3_1 kit_maj3
} {
    foreach {key unit} {delay ps energy fJ leakage pW} {
        test script_${label}_${key}_ratio [list printed_ratio $label $key $fuvote $kit $unit] ok
    }
}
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
    liberty::read [need $kit_path] {sg13g2_inv_1 sg13g2_inv_2 sg13g2_and2_1}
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

proc agree {what simulated stated limit} {
    set apart [expr {abs($simulated - $stated) / $stated}]
    if {$apart > $limit} {
        error [format "%s: simulated %.4g, kit Liberty %.4g, %.1f %% apart, limit %g %%" \
                   $what $simulated $stated [expr {100 * $apart}] [expr {100 * $limit}]]
    }
    return ok
}

proc rejected {what simulated stated limit} {
    if {![catch {agree $what $simulated $stated $limit} message]} {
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
