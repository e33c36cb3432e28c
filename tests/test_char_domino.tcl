# ============================================================================
# test_char_domino.tcl    domino characterisation, keeper ratio, input checks
# ============================================================================

source [file join $root char char.tcl]
source [file join $root tools text.tcl]

proc built {path} {
    global root
    return [need [file join $root build $path]]
}

proc domino_card {} {
    global root
    card::read [file join $root cells fuv_dmaj3_1 fuv_dmaj3_1.card.tcl]
}

proc card_text {body} {
    global scratch
    set path [write_file card_[incr ::cards].card.tcl $body]
    card::read $path
}
set cards 0

set pins_text {
    cell    test_dom "test"
    sites   4
    pin     Y   output
    pin     A   input
    pin     B   input
    pin     CLK input
    pin     VDD power
    pin     VSS ground
}

# ----------------------------------------------------------------------------
# Card
# ----------------------------------------------------------------------------

test card_domino_roles {domino::pins [domino_card]} {clock CLK node dyn data {A B C} output Y}
test card_domino_is {card::is_domino [domino_card]} 1
test card_domino_twice {
    failure card_text "$pins_text\nfunction Y \"CLK & A & B\"\ndomino CLK n\ndomino CLK n"
} "card: [file join $scratch card_1.card.tcl]: domino given twice"
test card_domino_clock_not_input {
    failure card_text "$pins_text\nfunction Y \"CLK & A & B\"\ndomino VDD n"
} "card: [file join $scratch card_2.card.tcl]: domino clock VDD is not an input pin"
test card_domino_high_in_precharge {
    failure card_text "$pins_text\nfunction Y \"A & B\"\ndomino CLK n"
} "card: [file join $scratch card_3.card.tcl]: Y is high with CLK low, which a domino cell cannot give"
test card_domino_bad_name {
    failure card_text "$pins_text\nfunction Y \"CLK & A\"\ndomino CLK n-1"
} "card: [file join $scratch card_4.card.tcl]: domino: 'n-1' is not a name"
test card_evaluate {
    lmap vector {{A 1 B 1 C 0 CLK 1} {A 1 B 1 C 0 CLK 0} {A 1 B 0 C 0 CLK 1}} {
        card::evaluate "CLK & ((A & B) | (B & C) | (C & A))" $vector
    }
} {1 0 0}

# ----------------------------------------------------------------------------
# Arcs and checks
# ----------------------------------------------------------------------------

# CLK moves Y both ways under the four votes of 1, and a data input only
# rises into Y while CLK is high and the other two disagree.
test arcs_edges {
    lmap arc [domino::arcs [domino_card]] {
        list [dict get $arc pin] [dict get $arc edges] [llength [dict get $arc states]]
    }
} {{A rise 2} {B rise 2} {C rise 2} {CLK {rise fall} 4}}
test checks_cases {
    lmap check [domino::checks [domino_card]] {
        list [dict get $check check] [dict get $check pin] [dict get $check timing_type] \
            [dict get $check cases]
    }
} [list {setup A setup_rising {{B 0 C 1} {B 1 C 0}}} {hold A hold_falling {{B 0 C 1} {B 1 C 0}}} \
       {setup B setup_rising {{A 0 C 1} {A 1 C 0}}} {hold B hold_falling {{A 0 C 1} {A 1 C 0}}} \
       {setup C setup_rising {{A 0 B 1} {A 1 B 0}}} {hold C hold_falling {{A 0 B 1} {A 1 B 0}}}]
test arcs_negative_refused {
    set card [card_text "$pins_text\nfunction Y \"CLK & A & !B\"\ndomino CLK n"]
    failure domino::arcs $card
} "char: [file join $scratch card_5.card.tcl]: B to Y is not positive unate, which a domino cell cannot be"

# Half the ramps plus 0.3 ns each way for a setup, and at most half the
# 1.0 ns evaluation before the clock for a hold.
test bracket_setup {lmap value [domino::bracket setup 0.2e-9 0.4e-9] {format %.4g $value}} \
    {-6e-10 6e-10}
test bracket_hold {lmap value [domino::bracket hold 0.2e-9 0.4e-9] {format %.4g $value}} \
    {-5e-10 6e-10}

# ----------------------------------------------------------------------------
# Bisection output
# ----------------------------------------------------------------------------

# Two cases of a made-up bracket of -8 to 8 ns and two halvings: case 0
# passes at 8, fails at -8, then passes at 0 and fails at -4, so it ends
# at 0; case 1 passes at 8, fails at -8, fails at 0 and passes at 4.
proc trials {order} {
    set lines {
        0 {{trial 0 8 1 0 0 0 0} {trial 0 -8 0 0 0 0 0} {trial 0 0 1 0 0 0 0} {trial 0 -4 0 0 0 0 0}}
        1 {{trial 1 8 1 0 0 0 0} {trial 1 -8 0 0 0 0 0} {trial 1 0 0 0 0 0 0} {trial 1 4 1 0 0 0 0}}
    }
    set text ""
    foreach case $order {
        foreach line [dict get $lines $case] {
            append text $line\n
        }
    }
    return $text
}
set bisection_job {folder f bracket {-8 8} steps 2 cases {{B 0} {B 1}}}

test bisection_largest_case {domino::bisection [trials {0 1}] $bisection_job} 4
test bisection_cases_reversed {domino::bisection [trials {1 0}] $bisection_job} 4
test bisection_one_case {
    domino::bisection [trials {0}] [dict replace $bisection_job cases {{B 0}}]
} 0
test bisection_missing_trial {
    failure domino::bisection [string map {"trial 1 4 1 0 0 0 0\n" ""} [trials {0 1}]] $bisection_job
} {char: f: case 1 has 3 trials, not 4}
test bisection_passing_end_fails {
    failure domino::bisection [string map {"trial 0 8 1" "trial 0 8 0"} [trials {0 1}]] $bisection_job
} {char: f: case 0 fails at the passing end 8 s of the bracket}
test bisection_failing_end_passes {
    failure domino::bisection [string map {"trial 1 -8 0" "trial 1 -8 1"} [trials {0 1}]] $bisection_job
} {char: f: case 1 passes at the failing end -8 s of the bracket}
test bisection_wrong_middle {
    failure domino::bisection [string map {"trial 0 0 1" "trial 0 1 1"} [trials {0 1}]] $bisection_job
} {char: f: trial 3 of case 0 is at 1 s, not at 0 s}
test bisection_garbled {
    failure domino::bisection [string map {"trial 0 -4 0 0 0 0 0" "trial 0 -4 0 0 0 0"} [trials {0 1}]] \
        $bisection_job
} {char: f: unparsed line 'trial 0 -4 0 0 0 0'}

# A falling input draws its gate charge back from the input source: with
# a 1 V supply, 2 fC less 1 nA for 0.1 ns and 2 nA for 1.3 ns is
# 2 - 0.0001 - 0.0026 = 1.9973 fF.
test fall_capacitance_hand {
    set output ""
    foreach slew $char::slews {
        append output "point [expr {$slew * 1e-9}] 2e-15 1e-9 2e-9 0.0 1.4e-9\n"
    }
    format %.4f [expr {[lindex [domino::fall_capacitance $output {folder f vdd 1.0}] 0 0] * 1e3}]
} 1.9973
test fall_capacitance_output_moved {
    set output ""
    foreach slew $char::slews {
        append output "point [expr {$slew * 1e-9}] 2e-15 1e-9 2e-9 0.5 1.4e-9\n"
    }
    failure domino::fall_capacitance $output {folder f vdd 1.0}
} {char: f: output ends at 0.5 V, not at 0}
test fall_capacitance_short {
    failure domino::fall_capacitance "point 1e-11 2e-15 1e-9 2e-9 0.0 1.4e-9\n" {folder f vdd 1.0}
} "char: f: 1 points, not [llength $char::slews]"

# ----------------------------------------------------------------------------
# Keeper ratio
# ----------------------------------------------------------------------------

# K = mu_p (W/L)keeper / (mu_n (W/L)evaluation), with the mobilities the
# uo of the kit's lv PSP models. By hand from the schematic: keeper 0.39
# by 0.30 um, evaluation 0.64 by 0.13 um, uo 0.017232 and 0.045582:
# (1.3 / 4.9231) x 0.37805 = 0.0998.
proc mobilities {} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set text [read_file [file join $pdk ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]
    set values {}
    foreach model {sg13g2_lv_nmos_psp sg13g2_lv_pmos_psp} {
        set start [string first ".model $model " $text]
        if {$start < 0 || ![regexp {\muo\s*=\s*([0-9.eE+-]+)} [string range $text $start end] -> uo]} {
            error "no uo of $model"
        }
        lappend values $uo
    }
    return $values
}

proc keeper_ratio {keeper evaluation} {
    lassign [mobilities] electrons holes
    lassign $keeper keeper_width keeper_length
    lassign $evaluation width length
    expr {$holes * $keeper_width / $keeper_length / ($electrons * $width / $length)}
}

proc device_size {text gate drain} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[xm]} $line] && [lindex $words 2] eq $gate
            && $drain in [list [lindex $words 1] [lindex $words 3]]} {
            regexp {\mw=([0-9.]+)u} $line -> width
            regexp {\ml=([0-9.]+)u} $line -> length
            return [list $width $length]
        }
    }
    error "no device gated by $gate on $drain"
}

test mobility_ratio {lmap value [mobilities] {format %g $value}} {0.045582 0.017232}
test keeper_ratio_hand {format %.4f [keeper_ratio {0.39 0.30} {0.64 0.13}]} 0.0998
test keeper_ratio_schematic {
    global root
    set text [read_file [file join $root cells fuv_dmaj3_1 fuv_dmaj3_1.cdl]]
    format %.4f [keeper_ratio [device_size $text Y dyn] [device_size $text B dyn]]
} 0.0998
test keeper_ratio_drawn {
    set text [read_file [built extracted/fuv_dmaj3_1.spice]]
    format %.4f [keeper_ratio [device_size $text Y dyn] [device_size $text B dyn]]
} 0.0998
test keeper_ratio_limit {expr {[keeper_ratio {0.39 0.30} {0.64 0.13}] <= 0.2}} 1
test keeper_width_limit {expr {[lindex [device_size [read_file [built extracted/fuv_dmaj3_1.spice]] Y dyn] 0] >= 0.15}} 1

# ----------------------------------------------------------------------------
# Second source of the input checks at ss (design review T2)
# ----------------------------------------------------------------------------

# One transient of its own: the lone extracted cell with A falling at
# the slews of check point (1, 1), B and C at a case, at a gap from the
# clock edge. Setup: precharge, A falls gap before CLK rises. Hold:
# evaluate to 1, CLK falls, A falls gap after. A stale 1 is Y above half
# the supply during the evaluation after A has fallen below half.
proc check_value {check} {
    set text [read_file [built lib/fuvote_ss.lib]]
    set start [string first "cell (fuv_dmaj3_1)" $text]
    set pin [string first "pin (A)" $text $start]
    set type [expr {$check eq "setup" ? "setup_rising" : "hold_falling"}]
    set group [string first "timing_type : $type;" $text $pin]
    if {$start < 0 || $pin < 0 || $group < 0} {
        error "no $type of fuv_dmaj3_1 A in fuvote_ss.lib"
    }
    if {![regexp {values \( \\\s*"[^"]*",\s*\\\s*"([^"]*)"} [string range $text $group end] -> row]} {
        error "no values of the $type table"
    }
    return [expr {[lindex [split $row ,] 1] * 1e-9}]
}

proc stale {check gap side} {
    global scratch
    set vdd 1.08
    set slew [lindex $domino::slews 1]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set edge 1.5e-9
    set lines [list "* T2 $check of A at gap $gap" ".include [file normalize [built char/ss/header.spice]]" \
                   ".include [file normalize [built extracted/fuv_dmaj3_1.spice]]" \
                   "xdut Y A B C CLK VDD VSS fuv_dmaj3_1" "vsupply VDD 0 {vdd}" "vground VSS 0 0" \
                   "cload Y 0 1f"]
    dict for {name value} $side {
        lappend lines "v$name $name 0 [expr {$value ? "{vdd}" : 0}]"
    }
    if {$check eq "setup"} {
        set clock_points [list 0 0 [expr {$edge - $ramp / 2}] 0 [expr {$edge + $ramp / 2}] $vdd]
        set fall [expr {$edge - $gap}]
        set from [expr {$edge - $ramp / 2}]
        set stop [expr {$edge + 1.0e-9}]
    } else {
        set rise 0.5e-9
        set clock_points [list 0 0 [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
                              [expr {$edge - $ramp / 2}] $vdd [expr {$edge + $ramp / 2}] 0]
        set fall [expr {$edge + $gap}]
        set from $rise
        set stop $edge
    }
    lappend lines "vclk CLK 0 pwl([join $clock_points { }])"
    lappend lines "va A 0 pwl(0 {vdd} [expr {$fall - $ramp / 2}] {vdd} [expr {$fall + $ramp / 2}] 0)"
    lappend lines ".control" "set num_threads=1" "tran 20p [expr {$stop + 0.2e-9}] 0 20p"
    lappend lines "meas tran fallen when v(a)=[expr {$vdd / 2}] fall=1"
    lappend lines "let late = $stop"
    lappend lines "if fallen lt late" "  meas tran high max v(y) from=\$&fallen to=$stop" \
        "else" "  let high = 0" "end"
    lappend lines "echo \"high = \$&high\"" ".endc" ".end"
    set folder [file join $scratch t2_${check}_[incr ::runs]]
    file mkdir $folder
    text::save [file join $folder t2.sp] [join $lines \n]\n
    set figures [ngspice::figures [ngspice::run $folder t2.sp]]
    if {![dict exists $figures high]} {
        error "t2.sp printed no high"
    }
    expr {[dict get $figures high] > $vdd / 2}
}
set runs 0

# Stale in any case of the other inputs.
proc stale_any {check gap} {
    set result 0
    foreach side {{B 1 C 0} {B 0 C 1}} {
        if {[stale $check $gap $side]} {
            set result 1
        }
    }
    return $result
}

# 30 % inside a limit is 30 % of its size towards the failing side.
proc inside {value} {
    expr {$value - 0.3 * abs($value)}
}

test second_source_setup_inside {stale_any setup [inside [check_value setup]]} 1
test second_source_setup_limit {stale_any setup [check_value setup]} 0
test second_source_hold_limit {stale_any hold [check_value hold]} 0
miss second_source_hold_inside \
    "the hold of a falling input is the end of the evaluation itself, within 5 ps of 0, so 30 % of it does not reach the clock's crossing" \
    {stale_any hold [inside [check_value hold]]} 1 0
