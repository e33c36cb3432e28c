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

test point_from_grid {list $verilog::slew $verilog::load} [char::datasheet_point]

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

# ----------------------------------------------------------------------------
# Flip-flop model
# ----------------------------------------------------------------------------

set flop_card [card::read [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]]
set flop_path [file join $root tests cases seq_dfrbp_tt.lib]
set flop_lib [liberty::read $flop_path]

proc flop_text {} {
    global flop_path
    set handle [open $flop_path]
    set text [read $handle]
    close $handle
    return $text
}

# The hand-written library with its text changed, read back.
proc flop_variant {args} {
    return [liberty::read [write_file flop_variant.lib [string map $args [flop_text]]]]
}

proc flop_card_of {flipflop} {
    global scratch
    set path [file join $scratch flop.card.tcl]
    set handle [open $path w]
    puts $handle "cell fuv_flop \"Test flip-flop\"\nsites 20"
    foreach {pin direction} {Q output Q_N output CLK input D input SET input VDD power VSS ground} {
        puts $handle "pin $pin $direction"
    }
    puts $handle "flipflop IQ IQN $flipflop\nfunction Q \"IQ\"\nfunction Q_N \"IQN\""
    close $handle
    return [card::read $path]
}

proc storage_text {card} {
    join [verilog::storage $card] |
}

# Every value at 0.0966 ns on each slew and 0.0234 pF, worked out in
# test_liberty.tcl for the same library. Setup of D rising is the mean of
# (0.040, 0.060, 0.080, 0.100) = 0.070 ns. Hold of D rising is the mean of
# (-0.020, 0.000, -0.040, -0.020) = -0.020 ns. Pulse widths are the mean
# of the first two entries: CLK high (0.080 + 0.100) / 2 = 0.090 ns.
test flop_specify {verilog::sequential_specify $flop_card $flop_lib} [list \
    {        (posedge CLK => (Q : D)) = (0.2300, 0.2100);} \
    {        (negedge RESET_B => (Q : 1'b0)) = 0.1500;} \
    {        (posedge CLK => (Q_N : D)) = (0.2700, 0.2500);} \
    {        (negedge RESET_B => (Q_N : 1'b1)) = 0.1900;} \
    {        $setuphold(posedge CLK, posedge D, 0.0700, -0.0200, notifier,,, delayed_CLK, delayed_D);} \
    {        $setuphold(posedge CLK, negedge D, 0.0800, 0.0300, notifier,,, delayed_CLK, delayed_D);} \
    {        $recrem(posedge RESET_B, posedge CLK, 0.0600, 0.0300, notifier,,, delayed_RESET_B, delayed_CLK);} \
    {        $width(posedge CLK, 0.0900, 0, notifier);} \
    {        $width(negedge CLK, 0.0700, 0, notifier);} \
    {        $width(negedge RESET_B, 0.1100, 0, notifier);}]

test flop_storage {storage_text $flop_card} [join {
    {    reg  IQ;} {    wire IQN;} {    reg  notifier;} {    wire delayed_CLK, delayed_RESET_B, delayed_D;}
    {} {    assign IQN = ~IQ;} {    assign Q = IQ;} {    assign Q_N = IQN;} {}
    {    always @(posedge delayed_CLK or negedge delayed_RESET_B)} {        if (~delayed_RESET_B)}
    {            IQ <= 1'b0;} {        else} {            IQ <= delayed_D;} {}
    {    always @(notifier)} {        if (~delayed_RESET_B)} {            IQ <= 1'b0;}
    {        else} {            IQ <= 1'bx;}
} |]
test flop_storage_falling_preset {
    storage_text [flop_card_of {clocked_on "!CLK" next_state "D" preset "SET"}]
} [join {
    {    reg  IQ;} {    wire IQN;} {    reg  notifier;} {    wire delayed_CLK, delayed_SET, delayed_D;}
    {} {    assign IQN = ~IQ;} {    assign Q = IQ;} {    assign Q_N = IQN;} {}
    {    always @(negedge delayed_CLK or posedge delayed_SET)} {        if (delayed_SET)}
    {            IQ <= 1'b1;} {        else} {            IQ <= delayed_D;} {}
    {    always @(notifier)} {        if (delayed_SET)} {            IQ <= 1'b1;}
    {        else} {            IQ <= 1'bx;}
} |]
test flop_storage_plain {
    lrange [verilog::storage [flop_card_of {clocked_on "CLK" next_state "D & !SET"}]] 3 end
} [list {    wire delayed_CLK, delayed_D, delayed_SET;} {} \
       {    assign IQN = ~IQ;} {    assign Q = IQ;} {    assign Q_N = IQN;} {} \
       {    always @(posedge delayed_CLK)} {        IQ <= (delayed_D & ~delayed_SET);} {} \
       {    always @(notifier)} {        IQ <= 1'bx;}]
test flop_storage_both {
    catch {verilog::storage [flop_card_of {clocked_on "CLK" next_state "D" clear "!SET" preset "D"}]} \
        message
    set message
} {liberty: a flipflop with both clear and preset is not supported}

# Two setup groups of D rising with different when conditions, the slower
# one 0.010 ns slower in rise and 0.010 ns faster in fall, so each check
# takes its own slowest group: rise 0.080, fall 0.080.
proc two_setup_groups {order} {
    set text [flop_text]
    set start [string first "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : setup_rising;" $text]
    set end [string first "      timing () \{" $text $start+1]
    set group [string range $text $start $end-1]
    set other [string map {
        "setup_rising;" "setup_rising;\n        when : \"!Q\";"
        "\"0.040, 0.060, 0.200\"" "\"0.050, 0.070, 0.210\""
        "\"0.080, 0.100, 0.240\"" "\"0.090, 0.110, 0.250\""
        "\"0.050, 0.070, 0.200\"" "\"0.040, 0.060, 0.190\""
        "\"0.090, 0.110, 0.250\"" "\"0.080, 0.100, 0.240\""
    } $group]
    set group [string map {"setup_rising;" "setup_rising;\n        when : \"Q\";"} $group]
    set groups [expr {$order eq "slower first" ? "$other$group" : "$group$other"}]
    set path [write_file two_setups.lib [string replace $text $start $end-1 $groups]]
    return [lsearch -all -inline [verilog::sequential_specify $::flop_card [liberty::read $path]] \
                "*setup*"]
}
test flop_setup_slower_first {two_setup_groups "slower first"} [list \
    {        $setuphold(posedge CLK, posedge D, 0.0800, -0.0200, notifier,,, delayed_CLK, delayed_D);} \
    {        $setuphold(posedge CLK, negedge D, 0.0800, 0.0300, notifier,,, delayed_CLK, delayed_D);}]
test flop_setup_slower_second {two_setup_groups "slower second"} [list \
    {        $setuphold(posedge CLK, posedge D, 0.0800, -0.0200, notifier,,, delayed_CLK, delayed_D);} \
    {        $setuphold(posedge CLK, negedge D, 0.0800, 0.0300, notifier,,, delayed_CLK, delayed_D);}]

test flop_missing_hold {
    set text [flop_text]
    set start [string first "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : hold_rising;" $text]
    set end [string first "    pin (RESET_B)" $text]
    set path [write_file no_hold.lib [string replace $text $start $end-1 "    \}\n"]]
    catch {verilog::sequential_specify $flop_card [liberty::read $path]} message
    set message
} {liberty: cell fuv_dfrbp_1 has no hold_rising timing group on pin D related to CLK}
test flop_missing_table {
    catch {verilog::sequential_specify $flop_card [flop_variant \
        "fall_constraint (width_3)" "rise_constraint (width_3)"]} message
    set message
} {liberty: no group has a fall_constraint table}
test flop_missing_ff {
    catch {verilog::sequential_specify $flop_card [flop_variant \
        "ff (IQ, IQN)" "statetable (IQ, IQN)"]} message
    set message
} {liberty: cell fuv_dfrbp_1 has 0 ff groups, not one}
test flop_ff_disagrees {
    catch {verilog::sequential_specify $flop_card [flop_variant \
        "clear : \"!RESET_B\";" "clear : \"RESET_B\";"]} message
    set message
} {liberty: flop_variant.lib: ff group of fuv_dfrbp_1: clear is 'RESET_B', not '!RESET_B'}
test flop_clock_past_table {
    set saved $verilog::slew
    set verilog::slew 0.1747
    set status [catch {verilog::sequential_specify $flop_card $flop_lib} message]
    set verilog::slew $saved
    list $status $message
} {1 {liberty: index_1 (slew) 0.1747 is outside 0.0186 to 0.1746}}
test flop_function_of_inputs {
    set path [write_file mixed.card.tcl [string map {"function Q   \"IQ\"" "function Q   \"IQ & D\""} \
        [read [open [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]]]]]
    catch {verilog::sequential_specify [card::read $path] $flop_lib} message
    set message
} {function of Q, 'IQ & D', names more than the states}

# ----------------------------------------------------------------------------
# Flip-flop model in the simulators
# ----------------------------------------------------------------------------

set flop_model [write_file fuv_dfrbp_1.v \
                    [verilog::model $flop_card CARD $flop_lib seq_dfrbp_tt.lib]]

# Icarus Verilog does not run timing checks, so the bench drives the
# notifier itself, as a failed check would.
write_file flop_bench.v {`timescale 1ns / 1ps
module flop_bench;
    reg CLK = 0, D = 0, RESET_B = 1;
    wire Q, Q_N;
    fuv_dfrbp_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));
    task show(input [8*10-1:0] label);
        $display("%0s %b%b", label, Q, Q_N);
    endtask
    initial begin
        #1 RESET_B = 0;
        #1 show("cleared");
        RESET_B = 1; D = 1;
        #1 show("released");
        CLK = 1;
        #1 show("capture1");
        D = 0;
        #1 CLK = 0;
        #1 show("falling");
        CLK = 1;
        #1 show("capture0");
        CLK = 0; D = 1;
        #1 CLK = 1;
        #1 RESET_B = 0;
        #1 show("clear");
        CLK = 0;
        #1 CLK = 1;
        #1 show("clock_low");
        dut.notifier = 1'b0;
        #1 show("check_low");
        RESET_B = 1;
        #1 CLK = 0;
        #1 CLK = 1;
        #1 show("capture1");
        dut.notifier = 1'b1;
        #1 show("check");
        CLK = 0;
        #1 CLK = 1;
        #1 show("recaptured");
        $finish;
    end
endmodule
}

# Q and Q_N 1 ps either side of each path delay after CLK rises and after
# RESET_B falls: Q rises at 0.230 ns and Q_N falls at 0.250 ns, then Q
# falls at 0.150 ns and Q_N rises at 0.190 ns.
write_file flop_delays.v {`timescale 1ns / 1ps
module flop_delays;
    reg CLK = 0, D = 1, RESET_B = 1;
    wire Q, Q_N;
    fuv_dfrbp_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));
    initial begin
        #1 RESET_B = 0;
        #1 RESET_B = 1;
        #1 CLK = 1;
        #0.229 $write("%b%b ", Q, Q_N);
        #0.002 $write("%b%b ", Q, Q_N);
        #0.018 $write("%b%b ", Q, Q_N);
        #0.002 $write("%b%b ", Q, Q_N);
        #1 RESET_B = 0;
        #0.149 $write("%b%b ", Q, Q_N);
        #0.002 $write("%b%b ", Q, Q_N);
        #0.038 $write("%b%b ", Q, Q_N);
        #0.002 $display("%b%b", Q, Q_N);
        $finish;
    end
endmodule
}

proc simulate {top args} {
    global scratch
    exec iverilog -g2012 {*}$args -o [file join $scratch $top.vvp] \
        [file join $scratch $top.v] [file join $scratch fuv_dfrbp_1.v] 2>@1
    set output [exec vvp -n [file join $scratch $top.vvp]]
    return [lmap line [split $output \n] {
        if {[string match "*\$finish*" $line]} continue
        set line
    }]
}

test flop_simulated {once simulate flop_bench} [list \
    {cleared 01} {released 01} {capture1 10} {falling 10} {capture0 01} {clear 01} \
    {clock_low 01} {check_low 01} {capture1 10} {check xx} {recaptured 10}]
test flop_path_delays {once simulate flop_delays -gspecify} {{01 11 11 10 10 00 00 01}}

proc yosys_reads {command path top} {
    set status [catch {exec yosys -q -p "$command $path; hierarchy -top $top; proc" 2>@1} output]
    return [list $status $output]
}

test flop_yosys_slang {yosys_reads read_slang $flop_model fuv_dfrbp_1} {0 {}}

# Yosys's own Verilog reader stops at the empty notifier arguments of
# $setuphold and $recrem, with or without -specify. It stops on the kit's
# sg13g2_dfrbp_1 model too, whose timing checks have the same form.
miss flop_yosys_verilog_specify "Yosys read_verilog -specify refuses \$setuphold with delayed signals" \
    {yosys_reads "read_verilog -specify" $flop_model fuv_dfrbp_1} {0 {}} \
    "1 {*fuv_dfrbp_1.v:43: ERROR: syntax error, unexpected ','*"
miss flop_yosys_verilog "Yosys read_verilog refuses \$setuphold with delayed signals" \
    {yosys_reads read_verilog $flop_model fuv_dfrbp_1} {0 {}} \
    "1 {*fuv_dfrbp_1.v:43: ERROR: syntax error, unexpected ','*"

# ----------------------------------------------------------------------------
# Committed models
# ----------------------------------------------------------------------------

# Every committed model comes out again, byte for byte, from its card and
# the committed typical Liberty.
test committed_models {
    set differ {}
    foreach path [lsort [glob -directory [file join $root verilog] *.v]] {
        set name [file rootname [file tail $path]]
        set card_path cells/$name/$name.card.tcl
        set card [card::read [file join $root $card_path]]
        set library [liberty::read [file join $root lib fuvote_tt.lib] [list $name]]
        set handle [open $path]
        set committed [read $handle]
        close $handle
        if {[verilog::model $card $card_path $library lib/fuvote_tt.lib] ne $committed} {
            lappend differ $name
        }
    }
    set differ
} {}

# Every committed model compiles in Icarus Verilog with its specify block
# and is read by read_slang, which also checks that block.
proc compiles {path} {
    global scratch
    set status [catch {exec iverilog -g2012 -gspecify -o [file join $scratch model.vvp] $path \
                           2>@1} output]
    set errors [lsearch -all -inline -nocase [split $output \n] *error*]
    return [list $status $errors]
}
foreach path [lsort [glob -directory [file join $root verilog] *.v]] {
    set name [file rootname [file tail $path]]
    test committed_${name}_icarus [list compiles $path] {0 {}}
    test committed_${name}_slang [list yosys_reads read_slang $path $name] {0 {}}
}
