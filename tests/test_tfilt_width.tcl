# ============================================================================
# test_tfilt_width.tcl    fuv_tfilt_1 filter width bench, logic and runs
# ============================================================================

source [file join $root benches tfilt_width.tcl]

set header  [file join $root build char tt header.spice]
set netlist [file join $root build extracted fuv_tfilt_1.spice]


proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return $result
}

# Fake filter that passes every width above threshold, counting calls.
proc threshold_filter {threshold width} {
    global calls
    incr calls
    return [expr {$width > $threshold}]
}

proc search {threshold {steps 10}} {
    global calls
    set calls 0
    set bracket [tfilt_width::bisect 50 2000 $steps \
                     [list threshold_filter $threshold]]
    return [list {*}$bracket $calls]
}

proc summary {ymin ymax} {
    return [dict create ymin_v $ymin ymax_v $ymax]
}

# Width of a PWL pulse between its two crossings of half the supply.
proc half_width {points vdd} {
    set half [expr {$vdd * 0.5}]
    set crossings {}
    foreach {time value} [lrange $points 0 end-2] \
            {next_time next_value} [lrange $points 2 end] {
        if {($value - $half) * ($next_value - $half) < 0} {
            lappend crossings [expr {$time + ($half - $value) * ($next_time - $time)
                                     / ($next_value - $value)}]
        }
    }
    if {[llength $crossings] != 2} {
        return "crossings: $crossings"
    }
    return [format %.6f [expr {[lindex $crossings 1] - [lindex $crossings 0]}]]
}

proc pulse_width {polarity width vdd} {
    half_width [tfilt_width::pulse $polarity $width $vdd] $vdd
}

# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

test bisect_finds_threshold {
    lassign [search 437.3] lower upper
    list [expr {$lower <= 437.3 && 437.3 < $upper}] \
        [format %.4f [expr {$upper - $lower}]]
} {1 1.9043}
test bisect_threshold_near_lower {
    lassign [search 51] lower upper
    expr {$lower <= 51 && 51 < $upper}
} 1
test bisect_threshold_near_upper {
    lassign [search 1999] lower upper
    expr {$lower <= 1999 && 1999 < $upper}
} 1
test bisect_call_count {lindex [search 437.3] 2} 12
test bisect_call_count_three_steps {lindex [search 437.3 3] 2} 5
test bisect_no_steps {search 437.3 0} {50 2000 2}
test bisect_middle {tfilt_width::middle {436.5 438.5}} 437.5
test bisect_lower_passes {message {search 49.9}} \
    "tfilt_width: cannot bracket: a 50 ps pulse already passes"
test bisect_lower_at_threshold {lindex [search 50] 2} 12
test bisect_upper_removed {message {search 2000}} \
    "tfilt_width: cannot bracket: a 2000 ps pulse is still removed"
test bisect_upper_past_threshold {lindex [search 1999.9] 2} 12
test bisect_bounds_reversed {
    string match "tfilt_width: cannot bracket:*" \
        [message {tfilt_width::bisect 2000 50 10 [list threshold_filter 400]}]
} 1
test bisect_undecided {
    message {tfilt_width::bisect 50 2000 10 {apply {{width} {return maybe}}}}
} "tfilt_width: no pass or remove decision at 50 ps: 'maybe'"

# ----------------------------------------------------------------------------
# Decisions at 1.2 V
# ----------------------------------------------------------------------------

# Half the supply is 0.6 V and the margin 0.12 V.
test passed_high_over_half   {tfilt_width::passed high [summary 0 0.601] 1.2} 1
test passed_high_under_half  {tfilt_width::passed high [summary 0 0.599] 1.2} 0
test passed_low_under_half   {tfilt_width::passed low [summary 0.599 1.2] 1.2} 1
test passed_low_over_half    {tfilt_width::passed low [summary 0.601 1.2] 1.2} 0

test removed_high_inside     {tfilt_width::removed high [summary -0.119 0.119] 1.2} 1
test removed_high_up_past    {tfilt_width::removed high [summary 0 0.121] 1.2} 0
test removed_high_down_past  {tfilt_width::removed high [summary -0.121 0] 1.2} 0
test removed_low_inside      {tfilt_width::removed low [summary 1.081 1.319] 1.2} 1
test removed_low_down_past   {tfilt_width::removed low [summary 1.079 1.2] 1.2} 0
test removed_low_up_past     {tfilt_width::removed low [summary 1.2 1.321] 1.2} 0

test reached_high_inside     {tfilt_width::reached high [summary 0 1.081] 1.2} 1
test reached_high_short      {tfilt_width::reached high [summary 0 1.079] 1.2} 0
test reached_low_inside      {tfilt_width::reached low [summary 0.119 1.2] 1.2} 1
test reached_low_short       {tfilt_width::reached low [summary 0.121 1.2] 1.2} 0

test decision_polarity_high_rail {
    list [tfilt_width::passed high [summary 1.2 1.2] 1.2] \
         [tfilt_width::passed low [summary 1.2 1.2] 1.2]
} {1 0}
test decision_polarity_rest {
    list [tfilt_width::removed high [summary 1.15 1.2] 1.2] \
         [tfilt_width::removed low [summary 1.15 1.2] 1.2]
} {0 1}

test decision_no_ymax {
    message {tfilt_width::passed high {ymin_v 0} 1.2}
} "tfilt_width: no ymax_v in the run's summary"
test decision_garbled_ymin {
    message {tfilt_width::removed low {ymin_v 1.1x ymax_v 1.2} 1.2}
} "tfilt_width: ymin_v '1.1x' is not a finite number"
test decision_nan {
    message {tfilt_width::reached high {ymin_v 0 ymax_v NaN} 1.2}
} "tfilt_width: ymax_v 'NaN' is not a finite number"
test decision_bad_polarity {
    message {tfilt_width::passed middle [summary 0 1.2] 1.2}
} "tfilt_width: unknown polarity 'middle'"

# ----------------------------------------------------------------------------
# Run checks
# ----------------------------------------------------------------------------

# Check of a 400 ps pulse at 1.2 V.
proc checked {polarity applied start end} {
    set summary [dict create applied_ps $applied ystart_v $start yend_v $end]
    message {tfilt_width::check_run $polarity $summary 1.2 400}
}

test run_inside_high {checked high 399.6 0.119 -0.119} "no error: "
test run_inside_low  {checked low 400.4 1.081 1.319} "no error: "
test run_applied_over {checked high 400.6 0 0} \
    "tfilt_width: a 400 ps high pulse was applied as 400.6 ps"
test run_applied_under {checked low 399.4 1.2 1.2} \
    "tfilt_width: a 400 ps low pulse was applied as 399.4 ps"
test run_not_resting_high {
    string match "tfilt_width: Y was not resting at 0.0 V*" [checked high 400 0.121 0]
} 1
test run_not_resting_low {
    string match "tfilt_width: Y was not resting at 1.2 V*" [checked low 400 1.321 1.2]
} 1
test run_not_settled_high {
    string match "tfilt_width: Y had not settled*" [checked high 400 0 -0.121]
} 1
test run_not_settled_low {
    string match "tfilt_width: Y had not settled*" [checked low 400 1.2 1.079]
} 1
test run_no_end {
    message {tfilt_width::check_run low {applied_ps 400 ystart_v 1.2} 1.2 400}
} "tfilt_width: no yend_v in the run's summary"

# ----------------------------------------------------------------------------
# Input pulse
# ----------------------------------------------------------------------------

test point_from_grid {list $tfilt_width::slew_ps $tfilt_width::load_ff} \
    [char::datasheet_point ps fF]

# The ramp runs 96.6 / 0.6 = 161 ps from rail to rail.
test pulse_high_points {
    lmap value [tfilt_width::pulse high 400 1.2] {format %.2f $value}
} {0.00 0.00 200.00 0.00 361.00 1.20 600.00 1.20 761.00 0.00}
test pulse_low_points {
    lmap value [tfilt_width::pulse low 400 1.2] {format %.2f $value}
} {0.00 1.20 200.00 1.20 361.00 0.00 600.00 0.00 761.00 1.20}
# 50 ps triangle: peak 1.2 * (0.5 + 25 / 161) = 0.7863 V at 200 + 105.5 ps.
test pulse_high_triangle {
    lmap value [tfilt_width::pulse high 50 1.2] {format %.4f $value}
} {0.0000 0.0000 200.0000 0.0000 305.5000 0.7863 411.0000 0.0000}
test pulse_width_high_wide   {pulse_width high 437.3 1.2} 437.300000
test pulse_width_low_wide    {pulse_width low 437.3 1.08} 437.300000
test pulse_width_high_narrow {pulse_width high 50 1.2} 50.000000
test pulse_width_low_narrow  {pulse_width low 50 1.08} 50.000000
test pulse_width_at_ramp     {pulse_width low 161 1.2} 161.000000
test stop_off_grid {
    lmap width {50 1025 2000} {expr {fmod([tfilt_width::stop_ps $width], 2)}}
} {1.0 1.0 1.0}
test stop_after_settling {
    expr {[tfilt_width::stop_ps 1025] - 1025 - 200 - 161 >= 2000}
} 1
test pulse_zero_width {message {tfilt_width::pulse high 0 1.2}} \
    "tfilt_width: pulse width 0 ps is not positive"

# ----------------------------------------------------------------------------
# Bench as a script, bad inputs
# ----------------------------------------------------------------------------

# Environment of a signoff run at tt, with a run folder of its own.
proc settings {folder args} {
    global scratch header netlist
    set folder [file join $scratch $folder]
    file mkdir $folder
    return [dict merge [dict create \
        SIGNOFF_DIR     $folder \
        SIGNOFF_HEADER  $header \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_CORNER  tt \
        SIGNOFF_VDD     1.2 \
        SIGNOFF_TEMP    25] $args]
}

# Exit code and output of the bench run as signoff runs it. The settings
# go through env(1) rather than Tcl's env array, because
# ngspice::with_environment detaches that array from the process
# environment once it has run in this interpreter.
proc run_script {settings} {
    global root
    set command [list env]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER
                  SIGNOFF_VDD SIGNOFF_TEMP} {
        lappend command -u $name
    }
    dict for {name value} $settings {
        lappend command $name=$value
    }
    lappend command [info nameofexecutable] [file join $root benches tfilt_width.tcl]
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind process child_code
        if {$kind eq "CHILDSTATUS"} {
            set code $child_code
        }
    }
    return [list $code $output]
}

proc fails_with {settings pattern} {
    lassign [run_script $settings] code output
    list $code [string match $pattern $output]
}

# Stand-in cell for runs whose failure must not depend on the extracted one.
set inverter [write_file inverter.spice [join {
    ".subckt fuv_tfilt_1 Y A VDD VSS"
    "XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
    "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"
    ".ends" ""} \n]]

test script_no_netlist_variable {
    fails_with [dict remove [settings no_variable] SIGNOFF_NETLIST] \
        "tfilt_width: SIGNOFF_NETLIST is not set*"
} {1 1}
test script_no_folder_variable {
    fails_with [dict remove [settings no_folder] SIGNOFF_DIR] \
        "tfilt_width: SIGNOFF_DIR is not set*"
} {1 1}
test script_no_vdd_variable {
    fails_with [dict remove [settings no_vdd] SIGNOFF_VDD] \
        "tfilt_width: SIGNOFF_VDD is not set*"
} {1 1}
test script_garbled_vdd {
    fails_with [settings garbled_vdd SIGNOFF_VDD 1.2V] \
        "tfilt_width: SIGNOFF_VDD '1.2V' is not a positive number*"
} {1 1}
test script_missing_netlist {
    set path [file join $scratch none.spice]
    fails_with [settings missing_netlist SIGNOFF_NETLIST $path] \
        "tfilt_width: no readable SIGNOFF_NETLIST file*"
} {1 1}
test script_missing_header {
    set path [file join $scratch none.spice]
    fails_with [settings missing_header SIGNOFF_HEADER $path] \
        "tfilt_width: no readable SIGNOFF_HEADER file*"
} {1 1}
test script_no_ngspice {
    set empty [file join $scratch empty]
    file mkdir $empty
    fails_with [settings no_ngspice PATH $empty SIGNOFF_NETLIST $inverter] \
        "ngspice: *failed*"
} {1 1}
test script_unknown_model {
    set path [write_file unknown_model.spice [join {
        ".subckt fuv_tfilt_1 Y A VDD VSS"
        "XN1 Y A VSS VSS sg13_nokit_nmos w=0.30u l=0.13u"
        "XP1 Y A VDD VDD sg13_nokit_pmos w=0.45u l=0.13u"
        ".ends" ""} \n]]
    fails_with [settings unknown_model SIGNOFF_NETLIST $path] "ngspice: *failed*"
} {1 1}
test script_nokit_header {
    set handle [open $header r]
    set text [read $handle]
    close $handle
    set path [write_file nokit.spice [string map {ihp-sg13g2 nokit} $text]]
    fails_with [settings nokit SIGNOFF_HEADER $path SIGNOFF_NETLIST $inverter] \
        "ngspice: *failed*"
} {1 1}
test script_garbled_netlist {
    set path [write_file garbled.spice "this is not a netlist\n"]
    fails_with [settings garbled SIGNOFF_NETLIST $path] "ngspice: *failed*"
} {1 1}

# A wire from A to Y passes even the shortest pulse, and a resistor from
# Y to VSS removes even the longest.
test script_wire_cannot_bracket {
    set path [write_file wire.spice [join {
        ".subckt fuv_tfilt_1 Y A VDD VSS"
        "R1 A Y 1"
        ".ends" ""} \n]]
    fails_with [settings wire SIGNOFF_NETLIST $path] \
        "tfilt_width: cannot bracket: a 50 ps pulse already passes*"
} {1 1}
test script_grounded_cannot_bracket {
    set path [write_file grounded.spice [join {
        ".subckt fuv_tfilt_1 Y A VDD VSS"
        "R1 Y VSS 1k"
        "R2 A VSS 1meg"
        ".ends" ""} \n]]
    fails_with [settings grounded SIGNOFF_NETLIST $path] \
        "tfilt_width: cannot bracket: a 2000 ps pulse is still removed*"
} {1 1}
test script_inverter_not_resting {
    fails_with [settings inverter SIGNOFF_NETLIST $inverter] \
        "tfilt_width: Y was not resting at 0.0 V before a high pulse*"
} {1 1}

# ----------------------------------------------------------------------------
# Bench on the extracted cell at tt
# ----------------------------------------------------------------------------

test extracted_netlist_exists {file isfile $netlist} 1

proc bench_figures {} {
    global bench_figures
    if {![info exists bench_figures]} {
        lassign [run_script [settings bench]] code output
        if {$code != 0} {
            error "bench failed: $output"
        }
        set bench_figures [ngspice::figures $output]
    }
    return $bench_figures
}

proc figure {name} {
    set figures [bench_figures]
    if {![dict exists $figures $name]} {
        error "bench printed no $name"
    }
    return [dict get $figures $name]
}

test bench_figure_names {
    lsort [dict keys [bench_figures]]
} {high_over_passed high_ps high_under_removed low_over_passed low_ps low_under_removed}
test bench_flags {
    lmap name {high_under_removed high_over_passed low_under_removed low_over_passed} {
        figure $name
    }
} {1 1 1 1}
test bench_high_in_spec {expr {300 <= [figure high_ps] && [figure high_ps] <= 900}} 1
test bench_low_in_spec {expr {300 <= [figure low_ps] && [figure low_ps] <= 900}} 1

# ----------------------------------------------------------------------------
# Second source, delay chain
# ----------------------------------------------------------------------------

# One A edge each way, from the chain's own stages and from A to Y.
proc chain_deck {header netlist vdd} {
    set ramp [tfilt_width::ramp_ps]
    set half [expr {$vdd * 0.5}]
    set rise 200
    set fall 3000
    set pwl [list 0 0 ${rise}p 0 [expr {$rise + $ramp}]p $vdd \
                 ${fall}p $vdd [expr {$fall + $ramp}]p 0]
    set delays {
        a_chain1_fall       a           rise  x1.chain1   fall
        chain1_delayed_rise x1.chain1   fall  x1.delayed  rise
        a_y_rise            a           rise  y           rise
        a_chain1_rise       a           fall  x1.chain1   rise
        chain1_delayed_fall x1.chain1   rise  x1.delayed  fall
        a_y_fall            a           fall  y           fall
    }
    set lines [list \
        "* fuv_tfilt_1 delay chain stages" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        "Vdd   VDD 0 $vdd" \
        "Vss   VSS 0 0" \
        "Va    A   0 pwl([join $pwl { }])" \
        "X1    Y A VDD VSS fuv_tfilt_1" \
        "Cload Y   0 ${tfilt_width::load_ff}f" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 1p [tfilt_width::off_grid 6000]p 0 ${tfilt_width::max_step_ps}p"]
    foreach {name from from_edge to to_edge} $delays {
        lappend lines "meas tran $name trig v($from) val=$half $from_edge=1\
            targ v($to) val=$half $to_edge=1" \
            "let ${name}_ps = $name * 1e12" \
            "echo \"${name}_ps = \$&${name}_ps\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc chain_figures {} {
    global chain_figures header netlist scratch
    if {![info exists chain_figures]} {
        set folder [file join $scratch chain]
        file mkdir $folder
        set handle [open [file join $folder chain.sp] w]
        puts -nonewline $handle [chain_deck $header $netlist 1.2]
        close $handle
        set figures [ngspice::figures [ngspice::run $folder chain.sp]]
        ngspice::require $figures {a_chain1_fall_ps chain1_delayed_rise_ps a_y_rise_ps
            a_chain1_rise_ps chain1_delayed_fall_ps a_y_fall_ps} chain.sp
        set chain_figures $figures
    }
    return $chain_figures
}

# Chain delay for a rising or falling A: stage delay times the two stages.
proc chain_ps {edge} {
    set figures [chain_figures]
    if {$edge eq "rise"} {
        set stage [expr {([dict get $figures a_chain1_fall_ps]
                          + [dict get $figures chain1_delayed_rise_ps]) / 2.0}]
    } else {
        set stage [expr {([dict get $figures a_chain1_rise_ps]
                          + [dict get $figures chain1_delayed_fall_ps]) / 2.0}]
    }
    return [expr {2 * $stage}]
}

proc through_ps {edge} {
    dict get [chain_figures] a_y_${edge}_ps
}

# A pulse shorter than the chain delay is back below half before delayed
# is past half, so the C-element never has both inputs past half and the
# pulse is removed. A pulse as long as the A-to-Y delay keeps A past half
# until Y crosses half, so it passes. Each width must lie between the
# two, and twice or half of it must not, so that the bounds would catch a
# width off by a factor of 2.
test second_source_high {
    set width [figure high_ps]
    expr {[chain_ps rise] <= $width && $width <= [through_ps rise]}
} 1
test second_source_low {
    set width [figure low_ps]
    expr {[chain_ps fall] <= $width && $width <= [through_ps fall]}
} 1
test second_source_factor_two {
    lmap {polarity edge} {high rise low fall} {
        set width [figure ${polarity}_ps]
        expr {2 * $width > [through_ps $edge] && $width / 2 < [chain_ps $edge]}
    }
} {1 1}

# The width's excess over the chain delay is the time the C-element takes
# to pull guard through the keeper loop's trip point. Its stacks are sized
# for equal pull and one keeper serves both edges, so the two excesses
# are close: 188 and 184 ps on the schematic at tt, 204 and 211 ps on the
# first extracted layout. A high width paired with the falling chain and a
# low width with the rising chain would move them apart by the sum of the
# width and chain differences (57 and 115 ps in those runs), so 20 ps is
# allowed.
test second_source_edges {
    set high_excess [expr {[figure high_ps] - [chain_ps rise]}]
    set low_excess  [expr {[figure low_ps] - [chain_ps fall]}]
    expr {abs($high_excess - $low_excess) <= 20}
} 1
