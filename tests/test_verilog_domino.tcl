# ============================================================================
# test_verilog_domino.tcl    Verilog model of the domino voter
# ============================================================================

source [file join $root tools verilog.tcl]

set domino_source cells/fuv_dmaj3_1/fuv_dmaj3_1.card.tcl
set domino_card [card::read [file join $root $domino_source]]
set domino_path [file join $root tests cases verilog_domino.lib]
set domino_lib [liberty::read $domino_path]

proc domino_text {} {
    global domino_path
    return [read_file $domino_path]
}

# The hand-written library with its text changed, written to the scratch
# folder. Every change must match, so that a test cannot pass unchanged.
proc domino_variant {args} {
    set text [domino_text]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "no '$old' in verilog_domino.lib"
        }
    }
    return [write_file domino_variant.lib [string map $args $text]]
}

# The library without one timing group of an input pin
proc domino_without {pin type} {
    set text [domino_text]
    set start [string first "    pin ($pin) \{" $text]
    set next [string first "    pin (" $text $start+1]
    set group [string first "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : $type;" \
                   $text $start]
    if {$start < 0 || $group < 0 || $group > $next} {
        error "no $type group on pin $pin"
    }
    set end [string first "\n      \}\n" $text $group]
    return [write_file domino_variant.lib [string replace $text $group $end+8 ""]]
}

proc domino_specify_of {path} {
    global domino_card
    return [verilog::domino_specify $domino_card [liberty::read $path]]
}

proc domino_card_of {name lines} {
    global scratch
    set path [file join $scratch $name.card.tcl]
    set handle [open $path w]
    puts $handle "cell $name \"Test domino\"\nsites 10"
    puts $handle [join $lines \n]
    close $handle
    return [card::read $path]
}

set test_pins {"pin Y output" "pin A input" "pin B input" "pin CLK input"}

# ----------------------------------------------------------------------------
# Specify block
# ----------------------------------------------------------------------------

# Delays are the second row and second column of each 7 by 7 table,
# because the point lies on the second grid point: CLK rise 0.154637,
# CLK fall 0.118906, A, B and C rise 0.171758, 0.176571 and 0.167829.
# Checks take slew 0.0966 ns on both pins, t = 0.0866 / 0.3194 = 0.271133
# along both axes of (0.01, 0.3294), and the bilinear value is
# v00 + t (v10 - v00) + t (v01 - v00) + t^2 (v11 - v10 - v01 + v00):
#   setup A 0.06 + 0.06 t - 0.02 t                   = 0.070845
#   hold  A 0.03 - 0.02 t + 0.03 t - 0.01 t^2        = 0.031976
#   setup B 0.065 + 0.063 t - 0.023 t                = 0.075845
#   hold  B -0.02 - 0.02 t + 0.03 t                  = -0.017289, written 0
#   setup C 0.055 + 0.06 t - 0.019 t                 = 0.066116
#   hold  C 0.04 - 0.02 t + 0.03 t - 0.01 t^2        = 0.041976
test domino_specify {verilog::domino_specify $domino_card $domino_lib} [list \
    {        (posedge CLK => (Y +: 1'b1)) = 0.1546;} \
    {        (negedge CLK => (Y +: 1'b0)) = 0.1189;} \
    {        (A => Y) = 0.1718;} \
    {        (B => Y) = 0.1766;} \
    {        (C => Y) = 0.1678;} \
    {        $setup(negedge A, posedge CLK, 0.0708);} \
    {        $hold(negedge CLK, negedge A, 0.0320);} \
    {        $setup(negedge B, posedge CLK, 0.0758);} \
    {        $hold(negedge CLK, negedge B, 0.0000);} \
    {        $setup(negedge C, posedge CLK, 0.0661);} \
    {        $hold(negedge CLK, negedge C, 0.0420);}]

# A rise_constraint table beside the fall_constraint one is not read.
test domino_fall_table_only {
    lindex [domino_specify_of [domino_variant \
        "        timing_type : setup_rising;\n        fall_constraint (constraint_3x3) \{\n          values ( \\\n            \"0.06, 0.04, -0.01\"" \
        "        timing_type : setup_rising;\n        rise_constraint (constraint_3x3) \{\n          values (\"0.9, 0.9, 0.9\", \"0.9, 0.9, 0.9\", \"0.9, 0.9, 0.9\");\n        \}\n        fall_constraint (constraint_3x3) \{\n          values ( \\\n            \"0.06, 0.04, -0.01\""]] 5
} {        $setup(negedge A, posedge CLK, 0.0708);}

# Hold limits either side of zero
proc domino_hold_b {value} {
    set row [join [lrepeat 3 $value] {, }]
    set path [domino_variant \
        {"-0.02, 0.01, 0.08"} "\"$row\"" {"-0.04, -0.01, 0.06"} "\"$row\"" \
        {"-0.1, -0.07, 0"} "\"$row\""]
    return [lindex [domino_specify_of $path] 8]
}
test domino_hold_below_zero {domino_hold_b -0.0001} {        $hold(negedge CLK, negedge B, 0.0000);}
test domino_hold_zero {domino_hold_b 0} {        $hold(negedge CLK, negedge B, 0.0000);}
test domino_hold_above_zero {domino_hold_b 0.0001} {        $hold(negedge CLK, negedge B, 0.0001);}

# Table point at the last slew of the tables and just past it
proc domino_at_slew {slew} {
    global domino_card domino_lib
    set saved $verilog::slew
    set verilog::slew $slew
    set status [catch {verilog::domino_specify $domino_card $domino_lib} message]
    set verilog::slew $saved
    return [list $status [expr {$status ? $message : [llength $message]}]]
}
test domino_slew_at_edge {domino_at_slew 1.3} {0 11}
test domino_slew_past_edge {domino_at_slew 1.3001} \
    {1 {liberty: index_1 (slew) 1.3001 is outside 0.01 to 1.3}}

# ----------------------------------------------------------------------------
# Missing and garbled Liberty
# ----------------------------------------------------------------------------

test domino_missing_setup {failure domino_specify_of [domino_without B setup_rising]} \
    {liberty: cell fuv_dmaj3_1 has no setup_rising timing group on pin B related to CLK}
test domino_missing_hold {failure domino_specify_of [domino_without C hold_falling]} \
    {liberty: cell fuv_dmaj3_1 has no hold_falling timing group on pin C related to CLK}
test domino_setup_as_falling {
    failure domino_specify_of [domino_variant "timing_type : setup_rising;" "timing_type : setup_falling;"]
} {liberty: cell fuv_dmaj3_1 has no setup_rising timing group on pin A related to CLK}
test domino_hold_rise_table {
    failure domino_specify_of [domino_variant \
        "hold_falling;\n        fall_constraint" "hold_falling;\n        rise_constraint"]
} {liberty: no group has a fall_constraint table}
test domino_setup_garbled {
    set message [failure domino_specify_of [domino_variant {"0.12, 0.1, 0.05"} {"0.12, 0.1"}]]
    string match "liberty: *domino_variant.lib:*: values row 2 has 2 entries, index_2 has 3" $message
} 1
test domino_hold_garbled {
    set message [failure domino_specify_of [domino_variant {"0.03, 0.06, 0.13"} {"0.03, O.06, 0.13"}]]
    string match "liberty: *domino_variant.lib:*: 'O.06' in values is not a number" $message
} 1
test domino_missing_clock_arc {
    failure domino_specify_of [domino_variant "related_pin : \"CLK\";\n        timing_sense" \
                                   "related_pin : \"A\";\n        timing_sense"]
} {liberty: cell fuv_dmaj3_1 has no combinational timing group on pin Y related to CLK}
test domino_missing_clock_fall {
    failure domino_specify_of [domino_variant "cell_fall (delay_7x7)" "cell_rise (delay_7x7)"]
} {liberty: no group has a cell_fall table}
test domino_missing_input_arc {
    failure domino_specify_of [domino_variant "related_pin : \"B\";\n        timing_sense" \
                                   "related_pin : \"C\";\n        timing_sense"]
} {liberty: cell fuv_dmaj3_1 has no combinational timing group on pin Y related to B}
test domino_missing_cell {
    failure domino_specify_of [domino_variant "cell (fuv_dmaj3_1)" "cell (fuv_dmaj3_2)"]
} "liberty: [file join $scratch domino_variant.lib]: no cell fuv_dmaj3_1"

# ----------------------------------------------------------------------------
# Card
# ----------------------------------------------------------------------------

test domino_rising_function {
    verilog::domino_output [domino_card_of fuv_rising \
        [list {*}$test_pins {function Y "CLK & (A | B)"} "domino CLK dyn"]]
} Y
test domino_falling_function {
    failure verilog::domino_output [domino_card_of fuv_falling \
        [list {*}$test_pins {function Y "CLK & (A | !B)"} "domino CLK dyn"]]
} {domino function of Y, 'CLK & (A | !B)', falls when B rises}
test domino_two_outputs {
    failure verilog::domino_output [domino_card_of fuv_two \
        [list {*}$test_pins "pin Z output" {function Y "CLK & A"} {function Z "CLK & B"} \
             "domino CLK dyn"]]
} {a domino cell needs one output function, not 2}
test domino_node_named_as_pin {
    failure verilog::domino [domino_card_of fuv_clash \
        [list {*}$test_pins {function Y "CLK & A & B"} "domino CLK A"]]
} {domino node A has the name of a pin or of a signal of the model}
test domino_node_named_as_flag {
    failure verilog::domino [domino_card_of fuv_clash \
        [list {*}$test_pins {function Y "CLK & A & B"} "domino CLK stale"]]
} {domino node stale has the name of a pin or of a signal of the model}

# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

test domino_body {join [verilog::domino $domino_card] |} [join {
    {    reg  dyn;} {    reg  stale;} {    reg  previous_A, previous_B, previous_C;} {}
    {    assign Y = stale ? 1'bx : ~dyn;} {}
    {    function falls(input old_level, input new_level);}
    {        falls = (old_level === 1'b1 && new_level !== 1'b1)}
    {            || (old_level !== 1'b0 && new_level === 1'b0);}
    {    endfunction} {}
    {    always @(CLK or A or B or C) begin : evaluate}
    {        reg fell;}
    {        fell = falls(previous_A, A) || falls(previous_B, B) || falls(previous_C, C);}
    {        if (CLK === 1'b0) begin} {            dyn <= 1'b1;} {            stale <= 1'b0;}
    {        end else if (CLK === 1'b1) begin}
    {            dyn <= dyn & ~(CLK & (((A & B) | (B & C)) | (C & A)));}
    {            if (fell)} {                stale <= 1'b1;}
    {        end else begin} {            dyn <= 1'bx;} {            if (fell)} {                stale <= 1'bx;}
    {        end} {        previous_A <= A;} {        previous_B <= B;} {        previous_C <= C;}
    {    end}
} |]

set domino_model_text [verilog::model $domino_card $domino_source $domino_lib verilog_domino.lib]
set domino_model [write_file fuv_dmaj3_1.v $domino_model_text]

test domino_model_frame {
    set lines [split $domino_model_text \n]
    list [lrange $lines 0 4] [lindex $lines [lsearch $lines "module*"]] \
        [expr {[lsearch -exact $lines "    specify"] > [lsearch -exact $lines "    end"]}]
} [list [list \
    "// [string repeat = 76]" \
    "// fuv_dmaj3_1.v    footed domino majority of three, drive 1, Verilog model" \
    "// [string repeat = 76]" \
    "// Generated by tools/verilog.tcl from cells/fuv_dmaj3_1/fuv_dmaj3_1.card.tcl and" \
    "// verilog_domino.lib at input slew 96.6 ps, load 23.4 fF."] \
    "module fuv_dmaj3_1 (Y, A, B, C, CLK);" 1]

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc writer {library} {
    global domino_source scratch
    set output [file join $scratch command.v]
    file delete $output
    set status [catch {exec tclsh tools/verilog.tcl $domino_source $library $output 2>@1} message]
    return [list $status [lindex [split $message \n] 0] [file exists $output]]
}

test domino_command {
    lassign [writer $domino_path] status message written
    list $status $written [expr {[read_file [file join $scratch command.v]] eq $domino_model_text}]
} {0 1 1}
test domino_command_missing_hold {writer [domino_without A hold_falling]} [list 1 \
    {verilog: liberty: cell fuv_dmaj3_1 has no hold_falling timing group on pin A related to CLK} 0]
test domino_command_garbled_setup {
    lassign [writer [domino_variant {"0.31, 0.29, 0.24"} {"0.31, 0.29, 0.24,"}]] status message written
    list $status [string match "verilog: liberty: *domino_variant.lib:*" $message] $written
} {1 1 0}

# ----------------------------------------------------------------------------
# Model in the simulators
# ----------------------------------------------------------------------------

# Y is shown in the middle of each 1 ns step, long after every path delay.
write_file domino_bench.v {`timescale 1ns / 1ps
module domino_bench;
    reg CLK, A, B, C;
    wire Y;
    fuv_dmaj3_1 dut (.Y(Y), .A(A), .B(B), .C(C), .CLK(CLK));
    task step(input [8*16-1:0] label);
        begin
            #0.5 $display("%0s %b", label, Y);
            #0.5;
        end
    endtask
    initial begin
        CLK = 0; A = 0; B = 0; C = 0;
        step("precharge");
        A = 1; B = 1;
        step("vote_low_clock");
        CLK = 1;
        step("clock_rise");
        C = 1;
        step("third_rise");
        CLK = 0;
        step("precharged");
        A = 0; B = 0; C = 0;
        step("falls_low_clock");
        A = 1;
        step("one_input");
        CLK = 1;
        step("no_vote");
        B = 1;
        step("input_rise");
        C = 1;
        step("all_high");
        A = 0;
        step("fall_held_vote");
        A = 1;
        step("rise_after_fall");
        CLK = 0;
        step("cleared");
        CLK = 1;
        step("evaluate_again");
        CLK = 0; B = 0; C = 0;
        step("precharge_again");
        CLK = 1;
        step("one_input_high");
        A = 0;
        step("fall_no_vote");
        CLK = 0;
        step("cleared_again");
        CLK = 1'bx;
        step("clock_x");
        CLK = 0;
        step("clock_low");
        CLK = 1'bz;
        step("clock_z");
        CLK = 0; A = 1; B = 1;
        step("vote_low_clock");
        CLK = 1'bx;
        step("clock_x_vote");
        CLK = 1;
        step("clock_x_to_high");
        CLK = 0; A = 0; B = 0;
        step("precharge_x");
        A = 1; B = 1'bx;
        step("input_x_low");
        CLK = 1;
        step("input_x_high");
        CLK = 0; B = 1; C = 1'bz;
        step("input_z_low");
        CLK = 1;
        step("outvoted_z");
        B = 1'bx;
        step("input_x_fall");
        $finish;
    end
endmodule
}

# Y 1 ps either side of each path delay, which Icarus rounds to its 1 ps
# precision: rising CLK with a held vote 0.1546 ns (155 ps), falling CLK
# 0.1189 ns (119 ps), B rising in evaluation 0.1766 ns (177 ps), A falling
# in evaluation (x) 0.1718 ns (172 ps).
write_file domino_delays.v {`timescale 1ns / 1ps
module domino_delays;
    reg CLK, A, B, C;
    wire Y;
    fuv_dmaj3_1 dut (.Y(Y), .A(A), .B(B), .C(C), .CLK(CLK));
    initial begin
        CLK = 0; A = 1; B = 1; C = 0;
        #1 CLK = 1;
        #0.154 $write("%b ", Y);
        #0.002 $write("%b ", Y);
        #1 CLK = 0;
        #0.118 $write("%b ", Y);
        #0.002 $write("%b ", Y);
        #1 B = 0;
        #1 CLK = 1;
        #1 B = 1;
        #0.176 $write("%b ", Y);
        #0.002 $write("%b ", Y);
        #1 A = 0;
        #0.171 $write("%b ", Y);
        #0.002 $display("%b", Y);
        $finish;
    end
endmodule
}

proc domino_simulate {top} {
    global scratch domino_model
    exec iverilog -gspecify -o [file join $scratch $top.vvp] \
        [file join $scratch $top.v] $domino_model 2>@1
    set output [exec vvp -n [file join $scratch $top.vvp]]
    return [lmap line [split $output \n] {
        if {[string match "*\$finish*" $line]} continue
        set line
    }]
}

proc simulated {label} {
    set lines [once domino_simulate domino_bench]
    return [lmap line $lines {
        if {[lindex $line 0] ne $label} continue
        lindex $line 1
    }]
}

test domino_precharge {simulated precharge} 0
test domino_precharge_with_vote {simulated vote_low_clock} {0 0}
test domino_clock_rise {simulated clock_rise} 1
test domino_third_rise {simulated third_rise} 1
test domino_precharged {simulated precharged} 0
test domino_falls_low_clock {simulated falls_low_clock} 0
test domino_no_vote {simulated no_vote} 0
test domino_input_rise {simulated input_rise} 1
test domino_fall_held_vote {simulated fall_held_vote} x
test domino_rise_after_fall {simulated rise_after_fall} x
test domino_cleared {simulated cleared} 0
test domino_evaluate_again {simulated evaluate_again} 1
test domino_fall_no_vote {list [simulated one_input_high] [simulated fall_no_vote] \
                              [simulated cleared_again]} {0 x 0}
test domino_clock_x {simulated clock_x} x
test domino_clock_x_cleared {simulated clock_low} 0
test domino_clock_z {simulated clock_z} x
test domino_clock_x_vote {list [simulated clock_x_vote] [simulated clock_x_to_high]} {x 1}
test domino_input_x {list [simulated precharge_x] [simulated input_x_low] \
                         [simulated input_x_high]} {0 0 x}
test domino_input_z {list [simulated input_z_low] [simulated outvoted_z] \
                         [simulated input_x_fall]} {0 1 x}
test domino_path_delays {once domino_simulate domino_delays} {{0 1 1 0 0 1 1 x}}

proc compiles {args} {
    global scratch
    set status [catch {exec iverilog {*}$args -o [file join $scratch model.vvp] \
                           $::domino_model 2>@1} output]
    return [list $status [lsearch -all -inline -nocase [split $output \n] *error*]]
}
test domino_icarus {compiles -gspecify} {0 {}}
test domino_icarus_2012 {compiles -g2012 -gspecify} {0 {}}

test domino_yosys_slang {
    list [catch {exec yosys -q -p "read_slang $domino_model; hierarchy -top fuv_dmaj3_1; proc" \
                     2>@1} output] $output
} {0 {}}
