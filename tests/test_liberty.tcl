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
