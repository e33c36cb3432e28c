# ============================================================================
# verilog.tcl    Verilog model writer from cards and Liberty
# ============================================================================

set tools_folder [file dirname [file normalize [info script]]]
source [file join $tools_folder card.tcl]
source [file join $tools_folder liberty.tcl]
source [file join [file dirname $tools_folder] char grid.tcl]

namespace eval verilog {
    # table point of every specify value (ns, pF)
    variable slew
    variable load
    lassign [char::datasheet_point] slew load
}

proc verilog::expression {liberty} {
    return [string map {! ~} [card::parenthesize $liberty]]
}

proc verilog::delay {value} {
    return [format %.4f $value]
}

# Specify lines of one cell: each output's combinational arcs, with the
# slowest of their timing groups at the table point.
proc verilog::specify {card library} {
    variable slew
    variable load
    set cell [liberty::cell $library [dict get $card name]]
    set lines {}
    foreach output [card::pins $card {output}] {
        if {![dict exists [dict get $card functions] $output]} {
            continue
        }
        foreach pin [card::pins $card {input}] {
            set groups [liberty::timings $cell $output $pin]
            if {[llength $groups] == 0} {
                continue
            }
            set rise [liberty::largest $groups cell_rise $slew $load]
            set fall [liberty::largest $groups cell_fall $slew $load]
            lappend lines "        ($pin => $output) = ([delay $rise], [delay $fall]);"
        }
    }
    return $lines
}

proc verilog::edge {level} {
    return [expr {$level ? "posedge" : "negedge"}]
}

proc verilog::delayed {pin} {
    return delayed_$pin
}

# Expression with every pin named in it replaced by its delayed copy.
proc verilog::delayed_expression {liberty} {
    return [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [expression $liberty] [delayed &]]
}

# Level of an output when the flipflop holds the given state. Outputs of
# a sequential card are functions of its states alone.
proc verilog::state_level {card output state} {
    set storage [liberty::storage [dict get $card flipflop]]
    set function [dict get $card functions $output]
    set levels [dict create [dict get $storage state] $state \
                    [dict get $storage state_n] [expr {!$state}]]
    if {[catch {liberty::evaluate $function $levels} level]} {
        error "function of $output, '$function', names more than the states"
    }
    return $level
}

# Specify lines of a flipflop: the clock and asynchronous paths of each
# output, then the timing checks. Every value is the largest of its
# timing groups at the table point, with the input slew on both pins of
# a check. Hold and removal limits are often negative, which IEEE 1364
# allows only in $setuphold and $recrem, so the checks come in those
# pairs and hand the always blocks delayed copies of the pins.
proc verilog::sequential_specify {card library} {
    variable slew
    variable load
    set cell [liberty::cell $library [dict get $card name]]
    set difference [liberty::flipflop_difference [dict get $card flipflop] \
                        [liberty::flipflop $cell]]
    if {$difference ne ""} {
        error "liberty: [file tail [dict get $library path]]: ff group of\
            [dict get $card name]: $difference"
    }
    set storage [liberty::storage [dict get $card flipflop]]
    set clock [dict get $storage clock]
    set clock_level [dict get $storage clock_level]
    set clock_type [expr {$clock_level ? "rising_edge" : "falling_edge"}]
    set source [expression [dict get $storage next_state]]

    set lines {}
    foreach output [card::pins $card {output}] {
        if {![dict exists [dict get $card functions] $output]} {
            continue
        }
        set groups [liberty::required_timings $cell $output $clock $clock_type]
        set rise [liberty::largest $groups cell_rise $slew $load]
        set fall [liberty::largest $groups cell_fall $slew $load]
        lappend lines "        ([edge $clock_level] $clock => ($output : $source)) =\
            ([delay $rise], [delay $fall]);"
        foreach entry [dict get $storage asynchronous] {
            set pin [dict get $entry pin]
            set level [state_level $card $output [dict get $entry value]]
            set type [expr {$level ? "preset" : "clear"}]
            set table [expr {$level ? "cell_rise" : "cell_fall"}]
            set groups [liberty::required_timings $cell $output $pin $type]
            set value [liberty::largest $groups $table $slew $load]
            set event "[edge [dict get $entry active]] $pin"
            lappend lines "        ($event => ($output : 1'b$level)) = [delay $value];"
        }
    }

    set clock_edge "[edge $clock_level] $clock"
    set values [dict create]
    foreach check [liberty::checks [dict get $card flipflop]] {
        set pin [dict get $check pin]
        set groups [liberty::required_timings $cell $pin [dict get $check related] \
                        [dict get $check timing_type]]
        set value [delay [liberty::constraint $groups [dict get $check table] $slew $slew]]
        dict set values [dict get $check kind] $pin [dict get $check edge] $value
    }

    # Setup and hold pairs
    foreach pin [dict get $storage data] {
        foreach edge {rise fall} {
            lappend lines "        \$setuphold($clock_edge, [edge [expr {$edge eq "rise"}]] $pin,\
                [dict get $values setup $pin $edge], [dict get $values hold $pin $edge],\
                notifier,,, [delayed $clock], [delayed $pin]);"
        }
    }

    # Recovery and removal pairs
    foreach entry [dict get $storage asynchronous] {
        set pin [dict get $entry pin]
        set release [expr {[dict get $entry active] ? "fall" : "rise"}]
        lappend lines "        \$recrem([edge [expr {$release eq "rise"}]] $pin, $clock_edge,\
            [dict get $values recovery $pin $release], [dict get $values removal $pin $release],\
            notifier,,, [delayed $pin], [delayed $clock]);"
    }

    # Pulse widths
    dict for {pin levels} [dict get $values width] {
        dict for {level value} $levels {
            lappend lines "        \$width([edge [expr {$level eq "high"}]] $pin, $value, 0, notifier);"
        }
    }
    return $lines
}

# State register, outputs and always blocks of a flipflop. The
# asynchronous pin wins over the clock and over a timing violation. The
# blocks read the delayed pins, which the timing checks drive.
proc verilog::storage {card} {
    set storage [liberty::storage [dict get $card flipflop]]
    set state [dict get $storage state]
    set state_n [dict get $storage state_n]
    set clock [dict get $storage clock]
    set pins [list $clock]
    set events [list "[edge [dict get $storage clock_level]] [delayed $clock]"]
    set forced {}
    foreach entry [dict get $storage asynchronous] {
        set pin [dict get $entry pin]
        lappend pins $pin
        lappend events "[edge [dict get $entry active]] [delayed $pin]"
        set condition [expr {[dict get $entry active] ? "" : "~"}][delayed $pin]
        lappend forced "        if ($condition)" \
            "            $state <= 1'b[dict get $entry value];"
    }
    lappend pins {*}[dict get $storage data]
    set next_state [delayed_expression [dict get $storage next_state]]

    set lines {}
    lappend lines "    reg  $state;"
    lappend lines "    wire $state_n;"
    lappend lines "    reg  notifier;"
    lappend lines "    wire [join [lmap pin $pins {delayed $pin}] {, }];"
    lappend lines ""
    lappend lines "    assign $state_n = ~$state;"
    dict for {output function} [dict get $card functions] {
        lappend lines "    assign $output = [expression $function];"
    }
    lappend lines ""
    lappend lines "    always @([join $events { or }])"
    if {[llength $forced]} {
        lappend lines {*}$forced "        else"
        lappend lines "            $state <= $next_state;"
    } else {
        lappend lines "        $state <= $next_state;"
    }
    lappend lines ""
    lappend lines "    always @(notifier)"
    if {[llength $forced]} {
        lappend lines {*}$forced "        else"
        lappend lines "            $state <= 1'bx;"
    } else {
        lappend lines "        $state <= 1'bx;"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Domino cells
# ----------------------------------------------------------------------------

proc verilog::previous {pin} {
    return previous_$pin
}

proc verilog::data_pins {card} {
    set clock [dict get $card domino clock]
    return [lsearch -all -inline -exact -not [card::pins $card {input}] $clock]
}

# The one output of a domino card. Its function must never fall when a
# data input rises, because the model only discharges the node.
proc verilog::domino_output {card} {
    set functions [dict get $card functions]
    if {[dict size $functions] != 1} {
        error "a domino cell needs one output function, not [dict size $functions]"
    }
    lassign $functions output function
    set inputs [card::pins $card {input}]
    foreach vector [card::vectors $inputs] {
        if {![card::evaluate $function $vector]} {
            continue
        }
        foreach pin [data_pins $card] {
            if {[dict get $vector $pin]} {
                continue
            }
            if {![card::evaluate $function [dict replace $vector $pin 1]]} {
                error "domino function of $output, '$function', falls when $pin rises"
            }
        }
    }
    return $output
}

# IEEE 1364 allows negative limits only in $setuphold and $recrem, and
# the two checks here refer to different clock edges, so they cannot be
# paired. A negative limit is written as 0, which is the stricter check.
proc verilog::limit {value} {
    return [delay [expr {max(0.0, $value)}]]
}

# Specify lines of a domino cell: the clock paths, the rise of each data
# input, then the setup of a falling input to the clock rising and its
# hold to the clock falling.
proc verilog::domino_specify {card library} {
    variable slew
    variable load
    set cell [liberty::cell $library [dict get $card name]]
    set clock [dict get $card domino clock]
    set output [domino_output $card]

    set lines {}
    set groups [liberty::required_timings $cell $output $clock combinational]
    set rise [liberty::largest $groups cell_rise $slew $load]
    set fall [liberty::largest $groups cell_fall $slew $load]
    lappend lines "        (posedge $clock => ($output +: 1'b1)) = [delay $rise];"
    lappend lines "        (negedge $clock => ($output +: 1'b0)) = [delay $fall];"
    foreach pin [data_pins $card] {
        set groups [liberty::required_timings $cell $output $pin combinational]
        set rise [liberty::largest $groups cell_rise $slew $load]
        lappend lines "        ($pin => $output) = [delay $rise];"
    }

    # Falling input checks
    foreach pin [data_pins $card] {
        set groups [liberty::required_timings $cell $pin $clock setup_rising]
        set setup [liberty::constraint $groups fall_constraint $slew $slew]
        set groups [liberty::required_timings $cell $pin $clock hold_falling]
        set hold [liberty::constraint $groups fall_constraint $slew $slew]
        lappend lines "        \$setup(negedge $pin, posedge $clock, [limit $setup]);"
        lappend lines "        \$hold(negedge $clock, negedge $pin, [limit $hold]);"
    }
    return $lines
}

# Dynamic node, stale flag and always block of a domino cell. The node
# is 1 when precharged, and while the clock is high it can only
# discharge. A data input that falls while the clock is high sets the
# flag, which holds the output at x until the clock falls, even when the
# other inputs still hold the vote. Falls are found by comparing each
# input with its value at the previous event, because read_slang refuses
# an always block on several edges whose body does not test them.
proc verilog::domino {card} {
    set clock [dict get $card domino clock]
    set node [dict get $card domino node]
    set output [domino_output $card]
    set function [expression [dict get $card functions $output]]
    set pins [data_pins $card]
    set previous [lmap pin $pins {previous $pin}]
    set taken [list {*}[dict keys [dict get $card pins]] {*}$previous stale falls fell evaluate]
    if {$node in $taken} {
        error "domino node $node has the name of a pin or of a signal of the model"
    }

    set lines {}
    lappend lines "    reg  $node;"
    lappend lines "    reg  stale;"
    lappend lines "    reg  [join $previous {, }];"
    lappend lines ""
    lappend lines "    assign $output = stale ? 1'bx : ~$node;"
    lappend lines ""
    lappend lines "    function falls(input old_level, input new_level);"
    lappend lines "        falls = (old_level === 1'b1 && new_level !== 1'b1)"
    lappend lines "            || (old_level !== 1'b0 && new_level === 1'b0);"
    lappend lines "    endfunction"
    lappend lines ""
    lappend lines "    always @([join [list $clock {*}$pins] { or }]) begin : evaluate"
    lappend lines "        reg fell;"
    lappend lines "        fell = [join [lmap pin $pins {string cat "falls([previous $pin], $pin)"}] { || }];"
    lappend lines "        if ($clock === 1'b0) begin"
    lappend lines "            $node <= 1'b1;"
    lappend lines "            stale <= 1'b0;"
    lappend lines "        end else if ($clock === 1'b1) begin"
    lappend lines "            $node <= $node & ~$function;"
    lappend lines "            if (fell)"
    lappend lines "                stale <= 1'b1;"
    lappend lines "        end else begin"
    lappend lines "            $node <= 1'bx;"
    lappend lines "            if (fell)"
    lappend lines "                stale <= 1'bx;"
    lappend lines "        end"
    foreach pin $pins {
        lappend lines "        [previous $pin] <= $pin;"
    }
    lappend lines "    end"
    return $lines
}

proc verilog::model {card source library library_path} {
    variable slew
    variable load
    set name    [dict get $card name]
    set signals [card::pins $card {input output inout}]
    set inputs  [card::pins $card {input}]
    set outputs [card::pins $card {output}]
    if {[card::is_sequential $card]} {
        set specify [sequential_specify $card $library]
    } elseif {[card::is_domino $card]} {
        set specify [domino_specify $card $library]
    } else {
        set specify [specify $card $library]
    }

    set rule [string repeat = 76]
    set lines {}
    lappend lines "// $rule"
    lappend lines "// $name.v    [string tolower [dict get $card summary] 0 0], Verilog model"
    lappend lines "// $rule"
    if {[llength $specify] > 0} {
        lappend lines "// Generated by tools/verilog.tcl from $source and"
        lappend lines [format "// %s at input slew %g ps, load %g fF." \
                           [file tail $library_path] [expr {$slew * 1000}] [expr {$load * 1000}]]
    } else {
        lappend lines "// Generated by tools/verilog.tcl from $source."
    }
    lappend lines ""
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "`celldefine"
    if {[llength $signals] == 0} {
        lappend lines "module $name;"
    } else {
        lappend lines "module $name ([join $signals {, }]);"
        foreach pin $outputs {
            lappend lines "    output $pin;"
        }
        foreach pin $inputs {
            lappend lines "    input  $pin;"
        }
    }
    set functions [dict get $card functions]
    if {[card::is_sequential $card]} {
        lappend lines ""
        lappend lines {*}[storage $card]
    } elseif {[card::is_domino $card]} {
        lappend lines ""
        lappend lines {*}[domino $card]
    } elseif {[dict size $functions] > 0} {
        lappend lines ""
        dict for {output liberty} $functions {
            lappend lines "    assign $output = [expression $liberty];"
        }
    }
    if {[llength $specify] > 0} {
        lappend lines ""
        lappend lines "    specify"
        lappend lines {*}$specify
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/verilog.tcl CARD LIBERTY OUTPUT"
        exit 2
    }
    lassign $argv source library_path output
    if {[catch {
        set card [card::read $source]
        set library [liberty::read $library_path [list [dict get $card name]]]
        set text [verilog::model $card $source $library $library_path]
    } message]} {
        puts stderr "verilog: $message"
        exit 1
    }
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}
