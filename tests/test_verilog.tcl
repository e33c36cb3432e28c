# ============================================================================
# test_verilog.tcl    Verilog writer, function and specify delays
# ============================================================================

source [file join $root tools verilog.tcl]

set cases [liberty::read [file join $root tests cases verilog_cells.lib]]

proc card_of {name pins function} {
    global scratch
    set path [file join $scratch $name.card.tcl]
    set handle [open $path w]
    puts $handle "cell $name \"Test cell\"\nsites 5"
    foreach {pin direction} $pins {
        puts $handle "pin $pin $direction"
    }
    puts $handle "function Y \"$function\""
    close $handle
    return [card::read $path]
}

proc body {text} {
    set lines [split $text \n]
    join [lrange $lines [lsearch $lines "module*"] [lsearch $lines endmodule]] |
}

set inverter [card::read [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl]]
set pair_pins {Y output A input B input VDD power VSS ground}

# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

test expression_order {verilog::expression "!(A & B) | C ^ !D"} {(~(A & B) | (C ^ ~D))}
test expression_xor_before_and {verilog::expression "A&B^C"} {(A & (B ^ C))}

# ----------------------------------------------------------------------------
# Specify delays
# ----------------------------------------------------------------------------

# Hand calculation in the 2 by 2 table of fuv_inv_2: slew 0.0966 ns lies
# t = 0.0866 / 0.19 = 0.455789 along index_1 (0.01, 0.2), load 0.0234 pF
# lies u = 0.0224 / 0.049 = 0.457143 along index_2 (0.001, 0.05).
# rise = (1-t)(1-u) 0.01 + (1-t) u 0.11 + t (1-u) 0.03 + t u 0.15 = 0.068997
# fall = (1-t)(1-u) 0.02 + (1-t) u 0.06 + t (1-u) 0.04 + t u 0.10 = 0.051569
test specify_hand_point {verilog::specify $inverter $cases} \
    {{        (A => Y) = (0.0690, 0.0516);}}
test model_inverter {
    body [verilog::model $inverter CARD $cases verilog_cells.lib]
} {module fuv_inv_2 (Y, A);|    output Y;|    input  A;||    assign Y = ~A;||    specify|        (A => Y) = (0.0690, 0.0516);|    endspecify|endmodule}

# fuv_x and fuv_y hold the same two timing groups in opposite orders. The
# group with when "B" is 0.01 ns slower in rise and 0.01 ns faster in
# fall, so each edge takes its own slowest group: rise 0.078997, fall
# 0.051569.
test specify_slowest_b_first {verilog::specify [card_of fuv_x $pair_pins "!A"] $cases} \
    {{        (A => Y) = (0.0790, 0.0516);}}
test specify_slowest_b_last {verilog::specify [card_of fuv_y $pair_pins "!A"] $cases} \
    {{        (A => Y) = (0.0790, 0.0516);}}

test specify_no_timing {
    set card [card::read [file join $root cells fuv_tap fuv_tap.card.tcl]]
    body [verilog::model $card CARD [liberty::read [file join $root lib fuvote_tt.lib]] x.lib]
} {module fuv_tap;|endmodule}
test specify_missing_cell {
    catch {verilog::specify [card_of fuv_z $pair_pins "!A"] $cases} message
    regsub {: \S+verilog_cells.lib:} $message ": LIB:"
} "liberty: LIB: no cell fuv_z"
test specify_point_outside {
    catch {verilog::specify [card_of fuv_far {Y output A input} "!A"] $cases} message
    string match "liberty:*outside*" $message
} 1

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc writer {args} {
    global root
    set status [catch {exec tclsh [file join $root tools verilog.tcl] {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

test command_missing_liberty {
    lindex [writer [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl] \
                [file join $scratch none.lib] [file join $scratch out.v]] 0
} 1
test command_missing_liberty_message {
    string match "verilog: liberty: no readable file *none.lib" [lindex [writer \
        [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl] \
        [file join $scratch none.lib] [file join $scratch out.v]] 1]
} 1
test command_garbled_liberty {
    set path [file join $scratch garbled.lib]
    set handle [open $path w]
    puts $handle "library (x) \{\n  cell (fuv_inv_2) \{\n    area : 1;\n"
    close $handle
    set result [writer [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl] $path \
                    [file join $scratch out.v]]
    list [lindex $result 0] [string match "verilog: liberty: *" [lindex $result 1]]
} {1 1}
test command_missing_card {
    lindex [writer [file join $scratch none.card.tcl] \
                [file join $root lib fuvote_tt.lib] [file join $scratch out.v]] 1
} "verilog: card: no readable file [file join $scratch none.card.tcl]"
test command_usage {writer only_one} {1 {usage: tclsh tools/verilog.tcl CARD LIBERTY OUTPUT}}

# ----------------------------------------------------------------------------
# Committed model against its Liberty point
# ----------------------------------------------------------------------------

# The specify values of verilog/fuv_inv_2.v must be the cell_rise and
# cell_fall entries at slew 0.0966 ns and load 0.0234 pF, which are the
# second row and second column of the committed typical Liberty. The
# entries are read here with a plain pattern, not with tools/liberty.tcl.
proc grid_entry {text table} {
    set start [string first "$table (delay_7x7)" $text]
    if {$start < 0} {
        error "no $table table"
    }
    set block [string range $text $start [string first "\}" $text $start]]
    if {![regexp {values \( \\\s*"[^"]*",\s*\\\s*"([^"]*)"} $block -> row]} {
        error "no second row in $table"
    }
    return [string trim [lindex [split $row ,] 1]]
}

test specify_against_liberty {
    set handle [open [file join $root lib fuvote_tt.lib]]
    set text [read $handle]
    close $handle
    set start [string first "cell (fuv_inv_2)" $text]
    set text [string range $text $start end]
    set rise [grid_entry $text cell_rise]
    set fall [grid_entry $text cell_fall]

    set handle [open [file join $root verilog fuv_inv_2.v]]
    set model [read $handle]
    close $handle
    if {![regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $model -> specify_rise specify_fall]} {
        error "no (A => Y) path in verilog/fuv_inv_2.v"
    }
    # Half a unit of the fourth decimal is 0.05 ps, and rise and fall
    # differ by more, so a swapped pair fails.
    list [expr {abs($specify_rise - $rise) <= 0.00005}] \
        [expr {abs($specify_fall - $fall) <= 0.00005}] \
        [expr {abs($rise - $fall) > 0.0001}]
} {1 1 1}
