# ============================================================================
# test_liberty.tcl    Liberty reader, lookup and expressions
# ============================================================================

source [file join $root tools liberty.tcl]

set kit_folder [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                    ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set small [liberty::read [file join $root tests cases liberty_small_tt.lib]]
set inverter [liberty::cell $small fuv_inv_2]


# Library text around a body, with a 2 by 2 template on slew and load.
proc library_text {body} {
    return "library (test) {
  time_unit : \"1ns\";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"0.1, 0.2\");
    index_2 (\"0.01, 0.03\");
  }
$body
}
"
}

proc parse_error {text} {
    set path [write_file bad.lib $text]
    catch {liberty::read $path} message
    return [string map [list $path LIB] $message]
}

proc table_text {rows} {
    return "  cell (x) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x2) {
          values ($rows);
        }
      }
    }
  }"
}

# Two timing and two internal_power groups of one arc, in the order given.
proc two_groups {first second} {
    set text ""
    foreach {when rise} [list {*}$first {*}$second] {
        append text "
      timing () {
        related_pin : \"A\";
        when : \"$when\";
        cell_rise (delay_2x2) {
          values (\"$rise, $rise\", \"$rise, $rise\");
        }
      }
      internal_power () {
        related_pin : \"A\";
        when : \"$when\";
        rise_power (delay_2x2) {
          values (\"$rise, $rise\", \"$rise, $rise\");
        }
      }"
    }
    set path [write_file groups.lib [library_text "  cell (nand) {
    pin (Y) {
      direction : output;$text
    }
  }"]]
    return [liberty::cell [liberty::read $path] nand]
}

set square {
    variable_1 input_net_transition variable_2 total_output_net_capacitance
    index_1 {0.1 0.2} index_2 {0.01 0.03} values {{1.0 2.0} {3.0 5.0}}
}

# ----------------------------------------------------------------------------
# Library and cell queries
# ----------------------------------------------------------------------------

test liberty_units {liberty::units $small} \
    {time 1ns voltage 1V current 1uA leakage_power 1pW capacitance 1pf}
test liberty_scales {
    lmap quantity {time capacitance leakage_power voltage energy} {
        format %g [liberty::scale $small $quantity]
    }
} {1e-09 1e-12 1e-12 1 1e-12}
test liberty_nominal {liberty::nominal $small} {voltage 1.2 temperature 25}
test liberty_cells {liberty::cells $small} {fuv_inv_2 fuv_tap}
test liberty_area_leakage {
    list [liberty::area $inverter] [liberty::cell_leakage $inverter]
} {15.12 55.0}
test liberty_leakage_states {liberty::leakage_states $inverter} {{A 70.0} {!A 40.0}}
test liberty_pins {liberty::pins $inverter} {Y A}
test liberty_pg_pins {liberty::pg_pins $inverter} {VDD primary_power VSS primary_ground}
test liberty_tap_no_pins {liberty::pins [liberty::cell $small fuv_tap]} {}
test liberty_input_pin {
    set pin [liberty::pin $inverter A]
    list [liberty::attribute $pin direction] [liberty::attribute $pin capacitance] \
        [liberty::capacitance $pin rise] [liberty::capacitance $pin fall] \
        [liberty::complex $pin rise_capacitance_range]
} {input 0.0030 0.0031 0.0029 {0.0031 0.0031}}
test liberty_output_pin {
    set pin [liberty::pin $inverter Y]
    list [liberty::attribute $pin direction] [liberty::attribute $pin function]
} {output !A}
test liberty_voltage_map {liberty::complex $small voltage_map} {VDD 1.2}
test liberty_timing_group {
    set timing [lindex [liberty::timings $inverter Y A] 0]
    list [dict get $timing related_pin] [dict get $timing timing_sense] \
        [dict get $timing timing_type] [dict get $timing when] \
        [dict get $timing cell_rise values]
} {A negative_unate combinational {} {{0.04 0.12} {0.06 0.16}}}
test liberty_timing_tables {
    dict keys [lindex [liberty::timings $inverter Y A] 0]
} {related_pin timing_sense timing_type when cell_rise rise_transition cell_fall fall_transition}
test liberty_template_carried {
    set fall [dict get [lindex [liberty::timings $inverter Y A] 0] cell_fall]
    list [dict get $fall variable_1] [dict get $fall index_2]
} {input_net_transition {0.001 0.0906}}
test liberty_power_group {
    set power [lindex [liberty::powers $inverter Y A] 0]
    list [dict keys $power] [dict get $power fall_power values]
} {{related_pin when rise_power fall_power} {{0.0016 0.002} {0.002 0.0028}}}
test liberty_other_related_pin {liberty::timings $inverter Y B} {}
test liberty_named_cells {
    liberty::cells [liberty::read [file join $root tests cases liberty_small_tt.lib] fuv_tap]
} fuv_tap

# ----------------------------------------------------------------------------
# Syntax
# ----------------------------------------------------------------------------

test syntax_comments_strings {
    set path [write_file syntax.lib "/* block
comment */ library (test) { // line comment
  comment : \"a // b /* c */ d\";
  note : \"joined \\
here\";
  define (x, \\
          y, z);
}"]
    set library [liberty::read $path]
    list [liberty::attribute $library comment] [liberty::attribute $library note] \
        [liberty::complex $library define]
} {{a // b /* c */ d} {joined here} {x y z}}
test syntax_semicolon_at_line_end {
    set path [write_file syntax.lib "library (test) {\n  area : 5\n  voltage_map (VDD, 1.2)\n}"]
    set library [liberty::read $path]
    list [liberty::attribute $library area] [liberty::complex $library voltage_map]
} {5 {VDD 1.2}}
test syntax_group_line {
    dict get [liberty::pin $inverter Y] line
} 51

# ----------------------------------------------------------------------------
# Parse errors
# ----------------------------------------------------------------------------

test read_missing {
    set path [file join $scratch none.lib]
    catch {liberty::read $path} message
    string map [list $path LIB] $message
} {liberty: no readable file LIB}
test read_missing_code {
    catch {liberty::read [file join $scratch none.lib]} message options
    dict get $options -errorcode
} {LIBERTY read}
test read_missing_cell {
    catch {liberty::read [file join $root tests cases liberty_small_tt.lib] fuv_x} message options
    list [lindex $message end] [dict get $options -errorcode]
} {fuv_x {LIBERTY read}}
test parse_code {
    catch {liberty::read [write_file bad.lib "library (x) \{"]} message options
    dict get $options -errorcode
} {LIBERTY parse}
# The library's own brace closes the cell, so the library is left open.
test parse_unclosed_group {parse_error [library_text "  cell (x) \{\n    area : 1;\n"]} \
    {liberty: LIB:1: group library (test) is not closed}
test parse_unclosed_cell {parse_error "library (test) \{\n  cell (x) \{\n    area : 1;\n"} \
    {liberty: LIB:2: group cell (x) is not closed}
test parse_extra_brace {parse_error "[library_text {}]\}\n"} \
    "liberty: LIB:12: '\}' after the end of the library group"
test parse_no_colon {parse_error [library_text "  area 5;"]} \
    {liberty: LIB:10: expected ':' or '(' after area, found '5'}
test parse_no_value {parse_error [library_text "  area : ;"]} \
    {liberty: LIB:10: attribute area has no value}
test parse_two_on_a_line {parse_error [library_text "  area : 5 leakage : 2;"]} \
    {liberty: LIB:10: expected ';' after area, found ':'}
test parse_open_string {parse_error [library_text "  comment : \"open;"]} \
    {liberty: LIB:10: string is not closed}
test parse_open_comment {parse_error [library_text "  /* open"]} \
    {liberty: LIB:10: comment is not closed}
test parse_stray_backslash {parse_error [library_text "  area : 5 \\ ;"]} \
    {liberty: LIB:10: backslash not at the end of a line}
test parse_not_library {parse_error "cell (x) \{\n\}\n"} \
    {liberty: LIB:1: the file does not start with a library group}
test parse_empty {parse_error "/* nothing */\n"} {liberty: LIB:2: no library group}

# ----------------------------------------------------------------------------
# Table limits
# ----------------------------------------------------------------------------

test table_exact_size {
    set path [write_file good.lib [library_text [table_text {"1, 2", "3, 4"}]]]
    set cell [liberty::cell [liberty::read $path] x]
    dict get [lindex [liberty::timings $cell Y] 0] cell_rise values
} {{1.0 2.0} {3.0 4.0}}
test table_row_one_long {parse_error [library_text [table_text {"1, 2, 3", "3, 4"}]]} \
    {liberty: LIB:14: values row 1 has 3 entries, index_2 has 2}
test table_row_one_short {parse_error [library_text [table_text {"1, 2", "3"}]]} \
    {liberty: LIB:14: values row 2 has 1 entries, index_2 has 2}
test table_one_row_too_many {parse_error [library_text [table_text {"1, 2", "3, 4", "5, 6"}]]} \
    {liberty: LIB:14: values has 3 rows, the index wants 2}
test table_non_number {parse_error [library_text [table_text {"1, 2", "3, 4x"}]]} \
    {liberty: LIB:14: '4x' in values is not a number}
test table_empty_entry {parse_error [library_text [table_text {"1, 2", "3, "}]]} \
    {liberty: LIB:14: '' in values is not a number}
test table_index_not_increasing {
    parse_error [library_text "  lu_table_template (bad) {\n    index_1 (\"0.2, 0.2\");\n  }"]
} {liberty: LIB:11: index_1 is not increasing}
test table_unknown_template {
    parse_error [library_text [string map {delay_2x2 delay_9x9} [table_text {"1, 2", "3, 4"}]]]
} {liberty: LIB:14: table uses unknown template delay_9x9}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

test lookup_on_corners {
    list [liberty::lookup $square 0.1 0.01] [liberty::lookup $square 0.2 0.03] \
        [liberty::lookup $square 0.1 0.03] [liberty::lookup $square 0.2 0.01]
} {1.0 5.0 2.0 3.0}
test lookup_centre {liberty::lookup $square 0.15 0.02} 2.75
test lookup_slew_below {catch {liberty::lookup $square 0.0999999 0.02} message; set message} \
    {liberty: index_1 (slew) 0.0999999 is outside 0.1 to 0.2}
test lookup_slew_above {catch {liberty::lookup $square 0.2000001 0.02}} 1
test lookup_load_below {catch {liberty::lookup $square 0.15 0.0099999}} 1
test lookup_load_above {catch {liberty::lookup $square 0.15 0.0300001} message; set message} \
    {liberty: index_2 (load) 0.0300001 is outside 0.01 to 0.03}
test lookup_code {
    catch {liberty::lookup $square 0.3 0.02} message options
    dict get $options -errorcode
} {LIBERTY lookup}

# Load first, as some writers order the template, gives the same figure.
test lookup_swapped_axes {
    liberty::lookup {variable_1 total_output_net_capacitance
        variable_2 input_net_transition index_1 {0.01 0.03} index_2 {0.1 0.2}
        values {{1.0 3.0} {2.0 5.0}}} 0.15 0.02
} 2.75
test lookup_constraint_table {
    catch {liberty::lookup {variable_1 constrained_pin_transition
        variable_2 related_pin_transition index_1 {0.1 0.2} index_2 {0.1 0.2}
        values {{1 2} {3 4}}} 0.15 0.15} message
    set message
} {liberty: table is indexed by constrained_pin_transition and slew, not by slew and load}
test lookup_one_dimension {liberty::lookup {index_1 {0.1 0.3} values {{1.0 3.0}}} 0.25 0} 2.5
test lookup_one_dimension_load {
    liberty::lookup {variable_1 total_output_net_capacitance index_1 {0.01 0.03}
        values {{1.0 3.0}}} 0.5 0.015
} 1.5
test lookup_one_dimension_outside {
    catch {liberty::lookup {index_1 {0.1 0.3} values {{1.0 3.0}}} 0.31 0}
} 1
test lookup_scalar {liberty::lookup {values {{4.5}}} 1 1} 4.5

# The small library's point is halfway along index_1 and a quarter along
# index_2. cell_rise rows at slew 0.0966 are (0.040 + 0.060) / 2 = 0.050 and
# (0.120 + 0.160) / 2 = 0.140, then 0.050 + 0.25 * 0.090 = 0.0725 ns.
test lookup_small_point {
    format %.6f [liberty::lookup [dict get [lindex [liberty::timings $inverter Y A] 0] \
                                      cell_rise] 0.0966 0.0234]
} 0.072500

# ----------------------------------------------------------------------------
# Kit table against hand calculation
# ----------------------------------------------------------------------------

set kit [liberty::read [file join $kit_folder sg13g2_stdcell_typ_1p20V_25C.lib] sg13g2_inv_2]
set kit_rise [dict get [lindex [liberty::timings [liberty::cell $kit sg13g2_inv_2] Y A] 0] \
                  cell_rise]

# sg13g2_inv_2 cell_rise, typ file. Slew 0.0966 ns is index_1 point 2, so only
# load is interpolated, between index_2 0.001 and 0.0468 pF:
# u = (0.0234 - 0.001) / (0.0468 - 0.001) = 0.0224 / 0.0458 = 0.4890830
# 0.0336635 + u * (0.126716 - 0.0336635) = 0.0336635 + 0.4890830 * 0.0930525
# = 0.0336635 + 0.0455104 = 0.0791739 ns.
test kit_hand_on_slew_point {format %.6f [liberty::lookup $kit_rise 0.0966 0.0234]} 0.079174

# Slew 0.135 ns lies between 0.0966 and 0.174 ns:
# t = (0.135 - 0.0966) / (0.174 - 0.0966) = 0.0384 / 0.0774 = 0.4961240
# row at 0.174 = 0.0413265 + u * (0.160105 - 0.0413265)
# = 0.0413265 + 0.4890830 * 0.1187785 = 0.0413265 + 0.0580925 = 0.0994190
# 0.0791739 + t * (0.0994190 - 0.0791739) = 0.0791739 + 0.4961240 * 0.0202451
# = 0.0791739 + 0.0100441 = 0.0892180 ns.
test kit_hand_bilinear {format %.6f [liberty::lookup $kit_rise 0.135 0.0234]} 0.089218

test kit_leakage_states {liberty::leakage_states [liberty::cell $kit sg13g2_inv_2]} \
    {{A&!Y 164.83} {!A&Y 87.0811}}
test kit_load_beyond_index {catch {liberty::lookup $kit_rise 0.0966 0.61} message; set message} \
    {liberty: index_2 (load) 0.61 is outside 0.001 to 0.6}
test kit_load_on_last_point {format %.6f [liberty::lookup $kit_rise 2.5074 0.6]} 2.053790

# ----------------------------------------------------------------------------
# Largest over groups of one arc
# ----------------------------------------------------------------------------

test largest_slower_first {
    liberty::largest [liberty::timings [two_groups {B 0.9} {!B 0.4}] Y A] cell_rise 0.15 0.02
} 0.9
test largest_slower_second {
    liberty::largest [liberty::timings [two_groups {B 0.4} {!B 0.9}] Y A] cell_rise 0.15 0.02
} 0.9
test largest_power_first {
    liberty::largest [liberty::powers [two_groups {B 0.007} {!B 0.003}] Y A] rise_power 0.15 0.02
} 0.007
test largest_power_second {
    liberty::largest [liberty::powers [two_groups {B 0.003} {!B 0.007}] Y A] rise_power 0.15 0.02
} 0.007
test largest_whens {
    lmap timing [liberty::timings [two_groups {B 0.9} {!B 0.4}] Y A] {dict get $timing when}
} {B !B}
test largest_no_table {
    catch {liberty::largest [liberty::timings $inverter Y A] rise_power 0.1 0.01} message
    set message
} {liberty: no group has a rise_power table}
test largest_outside {
    catch {liberty::largest [liberty::timings $inverter Y A] cell_rise 0.1 0.1}
} 1

# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

test evaluate_kit_when {
    list [liberty::evaluate "A&!Y" {A 1 Y 0}] [liberty::evaluate "A&!Y" {A 0 Y 1}]
} {1 0}
test evaluate_and_before_or {liberty::evaluate "A|B&C" {A 0 B 1 C 0}} 0
test evaluate_xor_before_and {liberty::evaluate "A^B&C" {A 1 B 1 C 0}} 0
test evaluate_kit_function {liberty::evaluate "((A1*A2)+B1)" {A1 1 A2 1 B1 0}} 1
test evaluate_space_and {liberty::evaluate "A B" {A 1 B 0}} 0
test evaluate_not_group {liberty::evaluate "!(A)" {A 0}} 1
test evaluate_unknown_pin {catch {liberty::evaluate "A&C" {A 1}} message; set message} \
    {liberty: expression 'A&C' names C, which has no value}
test evaluate_bad_operator {catch {liberty::evaluate "A'" {A 1}} message; set message} \
    {liberty: expression 'A'' uses '''}
test evaluate_malformed {catch {liberty::evaluate "A&" {A 1}} message; set message} \
    {liberty: expression 'A&' is malformed}

# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

set sequential [liberty::cell [liberty::read [file join $root tests cases seq_dfrbp_tt.lib]] \
                    fuv_dfrbp_1]

# A cell of the 2 by 2 library with its own ff group body.
proc flipflop_error {body} {
    set path [write_file flipflop.lib [library_text "  cell (x) {\n$body\n  }"]]
    catch {liberty::flipflop [liberty::cell [liberty::read $path] x]} message
    return $message
}

proc storage_of {args} {
    return [liberty::storage [dict create state IQ state_n IQN groups $args]]
}

proc check_rows {args} {
    lmap check [liberty::checks [dict create state IQ state_n IQN groups $args]] {
        dict values $check
    }
}

test flipflop_group {liberty::flipflop $sequential} \
    {state IQ state_n IQN groups {clocked_on CLK next_state D clear !RESET_B}}
test flipflop_missing {catch {liberty::flipflop $inverter} message; set message} \
    {liberty: cell fuv_inv_2 has 0 ff groups, not one}
test flipflop_twice {
    flipflop_error "    ff (IQ, IQN) { clocked_on : CLK; next_state : D; }
    ff (IQ, IQN) { clocked_on : CLK; next_state : D; }"
} {liberty: cell x has 2 ff groups, not one}
test flipflop_one_state {flipflop_error "    ff (IQ) { clocked_on : CLK; next_state : D; }"} \
    {liberty: cell x: ff (IQ) does not name two states}
test flipflop_no_next_state {flipflop_error "    ff (IQ, IQN) { clocked_on : CLK; }"} \
    {liberty: cell x: ff group has no next_state}
test flipflop_no_clock {flipflop_error "    ff (IQ, IQN) { next_state : D; }"} \
    {liberty: cell x: ff group has no clocked_on}

test literal_forms {
    list [liberty::literal CLK clocked_on] [liberty::literal "!RESET_B" clear] \
        [liberty::literal " ! SET " preset]
} {{CLK 1} {RESET_B 0} {SET 0}}
test literal_compound {catch {liberty::literal "CLK&EN" clocked_on} message; set message} \
    {liberty: clocked_on 'CLK&EN' is not one pin or its inverse}
test literal_empty {catch {liberty::literal "" clear}} 1

test storage_reset_flipflop {storage_of clocked_on CLK next_state D clear !RESET_B} \
    {state IQ state_n IQN clock CLK clock_level 1 next_state D asynchronous {{key clear pin RESET_B active 0 value 0}} data D}
test storage_clear_and_preset {
    catch {storage_of clocked_on CLK next_state D clear !R preset !S} message
    set message
} {liberty: a flipflop with both clear and preset is not supported}
test storage_data_is_clock {
    catch {storage_of clocked_on CLK next_state "D&CLK"} message
    set message
} {liberty: next_state 'D&CLK' names CLK, which is the clock or asynchronous}
test storage_clear_is_clock {
    catch {storage_of clocked_on CLK next_state D clear !CLK} message
    set message
} {liberty: clear pin CLK is also the clock}
test storage_no_data {catch {storage_of clocked_on CLK next_state 1} message; set message} \
    {liberty: next_state '1' names no pin}

test checks_reset_flipflop {check_rows clocked_on CLK next_state D clear !RESET_B} [list \
    {setup D CLK setup_rising rise_constraint rise} \
    {setup D CLK setup_rising fall_constraint fall} \
    {hold D CLK hold_rising rise_constraint rise} \
    {hold D CLK hold_rising fall_constraint fall} \
    {recovery RESET_B CLK recovery_rising rise_constraint rise} \
    {removal RESET_B CLK removal_rising rise_constraint rise} \
    {width CLK CLK min_pulse_width rise_constraint high} \
    {width CLK CLK min_pulse_width fall_constraint low} \
    {width RESET_B RESET_B min_pulse_width fall_constraint low}]
# An active-high preset is released on its falling edge and pulses high.
test checks_falling_preset {check_rows clocked_on !CLK next_state D preset SET} [list \
    {setup D CLK setup_falling rise_constraint rise} \
    {setup D CLK setup_falling fall_constraint fall} \
    {hold D CLK hold_falling rise_constraint rise} \
    {hold D CLK hold_falling fall_constraint fall} \
    {recovery SET CLK recovery_falling fall_constraint fall} \
    {removal SET CLK removal_falling fall_constraint fall} \
    {width CLK CLK min_pulse_width rise_constraint high} \
    {width CLK CLK min_pulse_width fall_constraint low} \
    {width SET SET min_pulse_width rise_constraint high}]

test difference_none {
    liberty::flipflop_difference [liberty::flipflop $sequential] [liberty::flipflop $sequential]
} {}
test difference_same_table {
    liberty::flipflop_difference \
        {state IQ state_n IQN groups {clocked_on CLK next_state D clear !RESET_B}} \
        {state IQ state_n IQN groups {clocked_on CLK next_state "!!D" clear "!(RESET_B)"}}
} {}
test difference_clock_edge {
    liberty::flipflop_difference \
        {state IQ state_n IQN groups {clocked_on CLK next_state D}} \
        {state IQ state_n IQN groups {clocked_on !CLK next_state D}}
} {clocked_on is '!CLK', not 'CLK'}
test difference_no_clear {
    liberty::flipflop_difference \
        {state IQ state_n IQN groups {clocked_on CLK next_state D clear !RESET_B}} \
        {state IQ state_n IQN groups {clocked_on CLK next_state D}}
} {clear is '', not '!RESET_B'}
test difference_state_name {
    liberty::flipflop_difference \
        {state IQ state_n IQN groups {clocked_on CLK next_state D}} \
        {state Q0 state_n IQN groups {clocked_on CLK next_state D}}
} {state is Q0, not IQ}

# ----------------------------------------------------------------------------
# Sequential timing groups
# ----------------------------------------------------------------------------

test timings_by_type {
    lmap timing [liberty::timings $sequential Q {} {rising_edge clear}] {
        list [dict get $timing related_pin] [dict get $timing timing_type]
    }
} {{CLK rising_edge} {RESET_B clear}}
test timings_constraint_tables {
    set timing [lindex [liberty::timings $sequential D CLK setup_rising] 0]
    list [dict keys $timing] [dict get $timing rise_constraint variable_2]
} {{related_pin timing_sense timing_type when rise_constraint fall_constraint} related_pin_transition}
test timings_other_type {liberty::timings $sequential Q CLK clear} {}
test timings_garbled_type {
    set path [write_file garbled_type.lib [string map {"timing_type : hold_rising" \
        "timing_type : hold_risng"} [read [open [file join $root tests cases seq_dfrbp_tt.lib]]]]]
    set cell [liberty::cell [liberty::read $path] fuv_dfrbp_1]
    catch {liberty::timings $cell D CLK setup_rising} message
    set message
} {liberty: cell fuv_dfrbp_1, pin D: timing_type 'hold_risng' is not a Liberty timing type}
test required_present {llength [liberty::required_timings $sequential Q_N RESET_B preset]} 1
test required_missing {
    catch {liberty::required_timings $sequential Q RESET_B preset} message
    set message
} {liberty: cell fuv_dfrbp_1 has no preset timing group on pin Q related to RESET_B}

# Delays of the hand-written library at 0.0966 ns and 0.0234 pF, halfway
# along index_1 and a quarter along index_2 of every delay table.
# Q from CLK, cell_rise: (0.200 + 0.220) / 2 = 0.210, (0.280 + 0.300) / 2
# = 0.290, 0.210 + 0.25 * 0.080 = 0.230 ns.
# Q from RESET_B, cell_fall: 0.130 + 0.25 * 0.080 = 0.150 ns.
test sequential_delays {
    lmap {pin related type key} {
        Q CLK rising_edge cell_rise  Q RESET_B clear cell_fall  Q_N RESET_B preset cell_rise
    } {
        format %.4f [liberty::largest [liberty::required_timings $sequential $pin $related $type] \
                         $key 0.0966 0.0234]
    }
} {0.2300 0.1500 0.1900}
test sequential_clear_has_no_rise {
    catch {liberty::largest [liberty::timings $sequential Q RESET_B clear] cell_rise 0.0966 0.0234} \
        message
    set message
} {liberty: no group has a cell_rise table}

# ----------------------------------------------------------------------------
# Constraint lookup
# ----------------------------------------------------------------------------

set setup_rise [dict get [lindex [liberty::timings $sequential D CLK setup_rising] 0] \
                    rise_constraint]
set clock_width [dict get [lindex [liberty::timings $sequential CLK CLK min_pulse_width] 0] \
                     rise_constraint]

# 0.0966 ns lies halfway between 0.0186 and 0.1746 on both indices, so the
# value is the mean of the first two rows and columns:
# (0.040 + 0.060 + 0.080 + 0.100) / 4 = 0.070 ns.
test constraint_hand_point {format %.4f [liberty::constraint_lookup $setup_rise 0.0966 0.0966]} \
    0.0700
# Constrained slew on index_1, related slew on index_2: 0.040 on the
# first corner, 0.200 at related 0.5, 0.300 at constrained 0.5.
test constraint_axes_order {
    list [liberty::constraint_lookup $setup_rise 0.0186 0.0186] \
        [liberty::constraint_lookup $setup_rise 0.0186 0.5] \
        [liberty::constraint_lookup $setup_rise 0.5 0.0186]
} {0.04 0.2 0.3}
# With the related slew on index_1, related 0.1 picks the first row and
# constrained 0.2 the second column.
test constraint_related_first {
    liberty::constraint_lookup {variable_1 related_pin_transition
        variable_2 constrained_pin_transition index_1 {0.1 0.2} index_2 {0.1 0.2}
        values {{1.0 2.0} {3.0 5.0}}} 0.2 0.1
} 2.0
test constraint_constrained_above {
    catch {liberty::constraint_lookup $setup_rise 0.5000001 0.1} message
    set message
} {liberty: index_1 (constrained_pin_transition) 0.5 is outside 0.0186 to 0.5}
test constraint_constrained_below {catch {liberty::constraint_lookup $setup_rise 0.0185999 0.1}} 1
test constraint_related_above {
    catch {liberty::constraint_lookup $setup_rise 0.1 0.5000001} message
    set message
} {liberty: index_2 (related_pin_transition) 0.5 is outside 0.0186 to 0.5}
test constraint_related_below {catch {liberty::constraint_lookup $setup_rise 0.1 0.0185999}} 1

# 1-D width table: (0.080 + 0.100) / 2 = 0.090 ns, whatever the related slew.
test constraint_width {
    list [format %.4f [liberty::constraint_lookup $clock_width 0.0966 0]] \
        [format %.4f [liberty::constraint_lookup $clock_width 0.0966 99]]
} {0.0900 0.0900}
test constraint_width_above {catch {liberty::constraint_lookup $clock_width 0.5000001 0}} 1
test constraint_width_on_edge {liberty::constraint_lookup $clock_width 0.5 0} 0.3
test constraint_scalar {liberty::constraint_lookup {values {{0.25}}} 1 1} 0.25
test constraint_delay_table {
    catch {liberty::constraint_lookup $square 0.15 0.02} message
    set message
} {liberty: constraint table is indexed by input_net_transition, not by pin transitions}
test constraint_no_variable {
    catch {liberty::constraint_lookup {index_1 {0.1 0.3} values {{1.0 3.0}}} 0.2 0.2} message
    set message
} {liberty: constraint table names no variable_1}
test constraint_same_variable_twice {
    catch {liberty::constraint_lookup {variable_1 related_pin_transition
        variable_2 related_pin_transition index_1 {0.1 0.2} index_2 {0.1 0.2}
        values {{1 2} {3 4}}} 0.15 0.15} message
    set message
} {liberty: constraint table is indexed twice by related_pin_transition}

# Two setup groups of D that differ in their when condition, in the order
# given, each a flat table of its value.
proc two_setups {first second} {
    set text ""
    foreach {when value} [list {*}$first {*}$second] {
        append text "
      timing () {
        related_pin : \"CLK\";
        timing_type : setup_rising;
        when : \"$when\";
        rise_constraint (check_2x2) {
          values (\"$value, $value\", \"$value, $value\");
        }
      }"
    }
    set path [write_file setups.lib [library_text "  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 (\"0.1, 0.2\");
    index_2 (\"0.1, 0.2\");
  }
  cell (flop) {
    pin (D) {
      direction : input;$text
    }
  }"]]
    set cell [liberty::cell [liberty::read $path] flop]
    return [liberty::timings $cell D CLK setup_rising]
}

test constraint_largest_first {
    liberty::constraint [two_setups {RESET_B 0.09} {!RESET_B 0.04}] rise_constraint 0.15 0.15
} 0.09
test constraint_largest_second {
    liberty::constraint [two_setups {RESET_B 0.04} {!RESET_B 0.09}] rise_constraint 0.15 0.15
} 0.09
test constraint_largest_negative {
    liberty::constraint [two_setups {RESET_B -0.04} {!RESET_B -0.09}] rise_constraint 0.15 0.15
} -0.04
test constraint_no_table {
    catch {liberty::constraint [two_setups {A 0.1} {B 0.2}] fall_constraint 0.15 0.15} message
    set message
} {liberty: no group has a fall_constraint table}

# sg13g2_dfrbp_1 setup of D rising, typ file, on its 4 by 4 table.
# t = (0.0966 - 0.0186) / (0.51636 - 0.0186) = 0.078 / 0.49776 = 0.156702 on
# both indices, so with s = 1 - t = 0.843298:
# s s 0.112479 + s t 0.0401797 + t s 0.271798 + t t 0.185892
# = 0.0799903 + 0.0053096 + 0.0359171 + 0.0045647 = 0.125782 ns.
test kit_setup_hand {
    set kit_flop [liberty::cell [liberty::read [file join $kit_folder \
        sg13g2_stdcell_typ_1p20V_25C.lib] sg13g2_dfrbp_1] sg13g2_dfrbp_1]
    format %.5f [liberty::constraint [liberty::required_timings $kit_flop D CLK setup_rising] \
                     rise_constraint 0.0966 0.0966]
} 0.12578
