# ============================================================================
# kit_compare.tcl    fuvote cells against kit cells, same ramp and load
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ngspice.tcl]
source [file join $root tools liberty.tcl]
source [file join $root tools card.tcl]
source [file join $root char arcs.tcl]
source [file join $root char grid.tcl]

# Each design and its kit counterpart see the same straight input ramp
# into the same load, at the datasheet point. The ramp's slew is taken
# between the slew thresholds of the kit Liberty, so that the kit tables
# are a fair second source, and delays run from 50 % of the input to 50 %
# of the output. Every input is pulsed under every side state in which it
# alone switches the output. Figures are defined as follows:
#   delay    mean of the slowest rise and the slowest fall over all cases
#   energy   drawn from VDD over one output rise and fall, less leakage
#            and less the load's C V^2, mean over all cases
#   leakage  power from VDD and the inputs at a DC operating point, mean
#            over all input states
#   ratio    fuvote figure over kit figure
#
# Flip-flops are reset by a pulse on RESET_B and clocked three times,
# capturing 0, 1 and 0, with D moved halfway through each low phase.
#   clock to Q   CLK rising at 50 % to Q at 50 %, for the captured 1
#                (rise) and the captured 0 (fall)
#   ratio        the greater of the rise and fall ratios
#   energy       drawn from VDD over the last two cycles, halved, less
#                the C V^2 of one load. Leakage is left in, and came to
#                under 0.03 % of the figure at tt and ss.
#   leakage      power from VDD and the inputs at the end of a long hold,
#                mean over the eight states of CLK, D and the stored
#                value with RESET_B high

namespace eval kit_compare {
    # datasheet point: input slew (s) and output load (F)
    variable slew
    variable load
    lassign [char::datasheet_point s F] slew load
    # input edges and settling, as in the characteriser
    variable start       100e-12
    variable settle      1e-9
    variable settle_per  3e4
    # Fifty steps a ramp, where the characteriser takes 200, moved no
    # figure by more than 0.1 % and cut the run time by more than half.
    variable ramp_steps  50
    variable least_step  1e-12
    # window before each edge over which supply currents are averaged
    variable tail        200e-12
    # share of the supply within which an output must sit
    variable settled     0.01
    # largest gap between the header's supply and the corner's (V)
    variable supply_gap  1e-3
    # a finite number, because string is double also accepts nan
    variable pattern     {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable kit_liberty {ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib}

    # Designs are instance lines on their own nets. VDD and the inputs get
    # sources of their own in every copy, and VSS is ground. Ratios are
    # the fuvote design over the kit design.
    variable comparisons {
        inv {
            inputs   A
            output   Y
            function "!A"
            designs {
                fuv_inv_2    {{x1 Y A VDD VSS fuv_inv_2}}
                sg13g2_inv_1 {{x1 Y A VDD VSS sg13g2_inv_1}}
                sg13g2_inv_2 {{x1 Y A VDD VSS sg13g2_inv_2}}
            }
            ratios {
                inv_2 {fuv_inv_2 sg13g2_inv_2}
                inv_1 {fuv_inv_2 sg13g2_inv_1}
            }
        }
        maj3 {
            inputs   {A B C}
            output   Y
            function "(A & B) | (B & C) | (C & A)"
            designs {
                fuv_maj3_1 {{x1 Y A B C VDD VSS fuv_maj3_1}}
                kit_maj3 {
                    {xand  both   A B           VDD VSS sg13g2_and2_1}
                    {xor   either A B           VDD VSS sg13g2_or2_1}
                    {xvote Y      C either both VDD VSS sg13g2_a21o_1}
                }
            }
            ratios {
                maj3 {fuv_maj3_1 kit_maj3}
            }
        }
    }

    # Flip-flops take the pins of sg13g2_dfrbp_1 and the load on both Q
    # and Q_N.
    variable flipflops {
        dfrbp {
            designs {
                fuv_dfrbp_1    {{x1 Q Q_N CLK D RESET_B VDD VSS fuv_dfrbp_1}}
                sg13g2_dfrbp_1 {{x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1}}
            }
            ratios {
                dfrbp {fuv_dfrbp_1 sg13g2_dfrbp_1}
            }
        }
    }

    # Leakage runs hold each state for 10 us on a coarse step, because
    # the supply current of sg13g2_dfrbp_1 settles slowly. At tt one of
    # its states read 7 % above the 10 us value after a hold of 1 us, and
    # 1.8 % above after 3 us.
    variable leak_hold   10e-6
    variable leak_step   10e-9
    # window at the end of each hold over which power is averaged, and the
    # largest change from the window before it
    variable leak_tail   1e-6
    variable leak_drift  0.005
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc kit_compare::number {value what} {
    variable pattern
    if {![regexp $pattern $value]} {
        error "kit_compare: $what is '$value', not a number"
    }
    return $value
}

# Slowest of several delays of one edge.
proc kit_compare::worst {values what} {
    if {[llength $values] == 0} {
        error "kit_compare: no delays for $what"
    }
    set worst ""
    foreach value $values {
        number $value $what
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc kit_compare::mean {values what} {
    if {[llength $values] == 0} {
        error "kit_compare: no values for $what"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value $what]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Both sides must be positive, because every figure compared is a delay,
# an energy or a leakage power.
proc kit_compare::ratio {fuvote kit what} {
    foreach {side value} [list fuvote $fuvote kit $kit] {
        number $value "the $side figure of $what"
        if {$value <= 0} {
            error "kit_compare: the $side figure of $what is $value, not positive"
        }
    }
    return [expr {double($fuvote) / $kit}]
}

# Energy of one output cycle drawn from VDD, in J. The supply's charge
# over the run is booked less the static current of each input state
# over the time spent in it and less the load's C V^2.
proc kit_compare::cycle_energy {vdd load charge initial switched timing} {
    set drawn  [expr {-$vdd * $charge}]
    set static [expr {-$vdd * ($initial * [dict get $timing initial]
                               + $switched * [dict get $timing switched])}]
    return [expr {$drawn - $static - $load * $vdd * $vdd}]
}

proc kit_compare::summary {result name} {
    set rises {}
    set falls {}
    set energies {}
    foreach case [dict get $result cases] {
        lappend rises [dict get $case rise]
        lappend falls [dict get $case fall]
        lappend energies [dict get $case energy]
    }
    set rise [worst $rises "$name rise"]
    set fall [worst $falls "$name fall"]
    return [dict create rise $rise fall $fall delay [expr {($rise + $fall) / 2}] \
                energy [mean $energies "$name energy"] \
                leakage [mean [dict get $result leakage] "$name leakage"]]
}

# Lines "name = number": each design's own figures, then the ratios.
proc kit_compare::report {comparison results} {
    set lines {}
    set summaries [dict create]
    foreach name [dict keys [dict get $comparison designs]] {
        if {![dict exists $results $name]} {
            error "kit_compare: no results for $name"
        }
        set summary [summary [dict get $results $name] $name]
        dict set summaries $name $summary
        foreach {key unit scale} {
            rise ps 1e12  fall ps 1e12  delay ps 1e12  energy fJ 1e15  leakage pW 1e12
        } {
            lappend lines [format "%s_%s_%s = %.4g" $name $key $unit \
                               [expr {[dict get $summary $key] * $scale}]]
        }
    }
    dict for {label pair} [dict get $comparison ratios] {
        lassign $pair fuvote kit
        foreach key {delay energy leakage} {
            set value [ratio [dict get $summaries $fuvote $key] \
                           [dict get $summaries $kit $key] ${label}_${key}_ratio]
            lappend lines [format "%s_%s_ratio = %.4g" $label $key $value]
        }
    }
    return $lines
}

# Energy of one clock cycle drawn from VDD, in J, from the supply's charge
# over a number of cycles in which D moved every cycle. Each cycle charges
# the load of Q or of Q_N once.
proc kit_compare::clock_energy {vdd load charge cycles} {
    return [expr {-$vdd * $charge / $cycles - $load * $vdd * $vdd}]
}

proc kit_compare::flipflop_summary {result name} {
    foreach key {rise fall energy} {
        number [dict get $result $key] "$name $key"
    }
    return [dict create rise [dict get $result rise] fall [dict get $result fall] \
                energy [dict get $result energy] \
                leakage [mean [dict get $result leakage] "$name leakage"]]
}

# Lines "name = number" as in report. The clock to Q ratio is the greater
# of the rise and fall ratios, so that a cell slower on one edge alone is
# not averaged away.
proc kit_compare::flipflop_report {comparison results} {
    set lines {}
    set summaries [dict create]
    foreach name [dict keys [dict get $comparison designs]] {
        if {![dict exists $results $name]} {
            error "kit_compare: no results for $name"
        }
        set summary [flipflop_summary [dict get $results $name] $name]
        dict set summaries $name $summary
        foreach {figure key unit scale} {
            clk_q_rise rise    ps 1e12
            clk_q_fall fall    ps 1e12
            energy     energy  fJ 1e15
            leakage    leakage pW 1e12
        } {
            lappend lines [format "%s_%s_%s = %.4g" $name $figure $unit \
                               [expr {[dict get $summary $key] * $scale}]]
        }
    }
    dict for {label pair} [dict get $comparison ratios] {
        lassign $pair fuvote kit
        set edges {}
        foreach edge {rise fall} {
            set value [ratio [dict get $summaries $fuvote $edge] \
                           [dict get $summaries $kit $edge] ${label}_clk_q_${edge}_ratio]
            lappend edges $value
            lappend lines [format "%s_clk_q_%s_ratio = %.4g" $label $edge $value]
        }
        lappend lines [format "%s_clk_q_ratio = %.4g" $label \
                           [worst $edges ${label}_clk_q_ratio]]
        foreach key {energy leakage} {
            set value [ratio [dict get $summaries $fuvote $key] \
                           [dict get $summaries $kit $key] ${label}_${key}_ratio]
            lappend lines [format "%s_%s_ratio = %.4g" $label $key $value]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Input ramp
# ----------------------------------------------------------------------------

# Slew thresholds of the kit Liberty in percent of the supply, as
# {rise {LOWER UPPER} fall {LOWER UPPER}}.
proc kit_compare::thresholds {library} {
    variable pattern
    set result [dict create]
    foreach edge {rise fall} {
        set pair {}
        foreach side {lower upper} {
            set name slew_${side}_threshold_pct_$edge
            set value [liberty::attribute $library $name ""]
            if {![regexp $pattern $value]} {
                error "kit_compare: [dict get $library path] gives no number for $name"
            }
            lappend pair $value
        }
        lassign $pair lower upper
        if {$lower < 0 || $upper > 100 || $upper <= $lower} {
            error "kit_compare: slew thresholds of $lower % and $upper % for $edge\
                   are not a range within the supply"
        }
        dict set result $edge $pair
    }
    return $result
}

# A straight ramp from rail to rail covers the thresholds in slew.
proc kit_compare::ramp {slew pair} {
    lassign $pair lower upper
    return [expr {$slew * 100.0 / ($upper - $lower)}]
}

# The switching input rises at start, holds, falls and holds again.
# initial and switched are the times spent in each input state, split at
# the middle of each ramp.
proc kit_compare::timing {slew load thresholds} {
    variable start
    variable settle
    variable settle_per
    variable ramp_steps
    variable least_step
    set rise   [ramp $slew [dict get $thresholds rise]]
    set fall   [ramp $slew [dict get $thresholds fall]]
    set hold   [expr {$settle + $settle_per * $load}]
    set second [expr {$start + $rise + $hold}]
    set stop   [expr {$second + $fall + $hold}]
    set step   [expr {max($least_step, min($rise, $fall) / $ramp_steps)}]
    set switched [expr {($second + $fall / 2) - ($start + $rise / 2)}]
    return [dict create start $start rise $rise fall $fall second $second stop $stop \
                step $step switched $switched initial [expr {$stop - $switched}]]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Every input with every side state under which it alone switches the
# output. first is the output edge that follows the input's rise.
proc kit_compare::cases {comparison} {
    dict with comparison {}
    set result {}
    foreach arc [arcs::combinational $inputs $output $function] {
        set first [arcs::output_edge [dict get $arc sense] rise]
        foreach side [dict get $arc states] {
            lappend result [dict create pin [dict get $arc pin] side $side first $first]
        }
    }
    if {[llength $result] == 0} {
        error "kit_compare: no input switches $output = $function"
    }
    return $result
}

proc kit_compare::cells {comparison} {
    set names {}
    dict for {name body} [dict get $comparison designs] {
        foreach line $body {
            lappend names [lindex $line end]
        }
    }
    return [lsort -unique $names]
}

# Instance lines of a design with every net and instance suffixed by tag.
proc kit_compare::place {body tag} {
    set lines {}
    foreach line $body {
        set words [list [string tolower [lindex $line 0]_$tag]]
        foreach net [lrange $line 1 end-1] {
            lappend words [expr {$net eq "VSS" ? 0 : [string tolower ${net}_$tag]}]
        }
        lappend words [lindex $line end]
        lappend lines [join $words " "]
    }
    return $lines
}

proc kit_compare::assignment {values} {
    set parts {}
    dict for {name value} $values {
        lappend parts "$name=$value"
    }
    return [join $parts " "]
}

proc kit_compare::side_text {side} {
    if {[dict size $side] == 0} {
        return "no side inputs"
    }
    return "side [assignment $side]"
}

# Design D, case C is copy dDcC, with the input pulsed and the sides held.
# Copy dDs holds every input on a DC source for the leakage states. The
# run prints supply, dD.sS.power and dD.sS.output for each state S, and
# for each copy dD.cC.rise and .fall (output delays), .charge (VDD charge
# over the run), .switched and .initial (VDD current averaged just before
# the second edge and at the end of the run, one in each input state) and
# .middle and .end (output at those two times).
proc kit_compare::deck {title header netlists comparison vdd load timing} {
    variable tail
    dict with timing {}
    set inputs [dict get $comparison inputs]
    set output [string tolower [dict get $comparison output]]
    set cases  [cases $comparison]
    set states [card::vectors $inputs]
    set half   [expr {$vdd * 0.5}]
    set pulse  [format "pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)" \
                    $start [expr {$start + $rise}] $second [expr {$second + $fall}]]

    set lines [list "* $title" ".include \"$header\""]
    foreach path $netlists {
        lappend lines ".include \"$path\""
    }

    # Pulsed and held copies
    set d 0
    set copies {}
    dict for {name body} [dict get $comparison designs] {
        incr d
        set c 0
        foreach case $cases {
            incr c
            set tag d${d}c$c
            lappend copies [list $tag $case]
            lappend lines "" "* $name, [dict get $case pin] pulsed,\
                [side_text [dict get $case side]]"
            lappend lines "vvdd_$tag vdd_$tag 0 {vdd}"
            foreach pin $inputs {
                set node [string tolower ${pin}_$tag]
                if {$pin eq [dict get $case pin]} {
                    lappend lines "v$node $node 0 $pulse"
                } else {
                    lappend lines "v$node $node 0 [expr {[dict get $case side $pin] ? "{vdd}" : 0}]"
                }
            }
            lappend lines {*}[place $body $tag]
            lappend lines "cload_$tag ${output}_$tag 0 [format %.6g $load]"
        }
        lappend lines "" "* $name, held inputs"
        lappend lines "vvdd_d${d}s vdd_d${d}s 0 {vdd}"
        foreach pin $inputs {
            set node [string tolower ${pin}_d${d}s]
            lappend lines "v$node $node 0 dc 0"
        }
        lappend lines {*}[place $body d${d}s]
    }
    set designs $d

    # Leakage states
    lappend lines "" ".control" "set num_threads=1" "op" "let supply = v(vdd_d1s)" \
        "echo \"supply = \$&supply\""
    set s 0
    foreach state $states {
        for {set d 1} {$d <= $designs} {incr d} {
            dict for {pin value} $state {
                set node [string tolower ${pin}_d${d}s]
                lappend lines "alter v$node dc = [expr {$value ? $vdd : 0}]"
            }
        }
        lappend lines "op"
        for {set d 1} {$d <= $designs} {incr d} {
            set terms [list "v(vdd_d${d}s) * i(vvdd_d${d}s)"]
            foreach pin $inputs {
                set node [string tolower ${pin}_d${d}s]
                lappend terms "v($node) * i(v$node)"
            }
            lappend lines "let power = -([join $terms { + }])" \
                "let level = v(${output}_d${d}s)" \
                "echo \"d$d.s$s.power = \$&power\"" \
                "echo \"d$d.s$s.output = \$&level\""
        }
        incr s
    }

    # Pulse
    set step [format %.6g $step]
    lappend lines "tran $step [format %.6g $stop] 0 $step"
    set late  [format %.6g [expr {$stop - $tail}]]
    set early [format %.6g [expr {$second - $tail}]]
    foreach copy $copies {
        lassign $copy tag case
        set first [dict get $case first]
        set again [expr {$first eq "rise" ? "fall" : "rise"}]
        set node [string tolower [dict get $case pin]_$tag]
        set out ${output}_$tag
        lappend lines \
            "meas tran ${first}_$tag trig v($node) val=$half rise=1\
                targ v($out) val=$half $first=1" \
            "meas tran ${again}_$tag trig v($node) val=$half fall=1\
                targ v($out) val=$half $again=1" \
            "meas tran charge_$tag integ i(vvdd_$tag) from=0 to=[format %.6g $stop]" \
            "meas tran switched_$tag avg i(vvdd_$tag) from=$early to=[format %.6g $second]" \
            "meas tran initial_$tag avg i(vvdd_$tag) from=$late to=[format %.6g $stop]" \
            "meas tran middle_$tag find v($out) at=[format %.6g $second]" \
            "let last = length(time) - 1" \
            "let end_$tag = v($out)\[last\]"
        regexp {^d(\d+)c(\d+)$} $tag -> d c
        foreach key {rise fall charge switched initial middle end} {
            lappend lines "echo \"d$d.c$c.$key = \$&${key}_$tag\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

proc kit_compare::level {value wanted vdd what} {
    variable settled
    if {abs($value - $wanted * $vdd) > $settled * $vdd} {
        error [format "kit_compare: %s is at %.4g V, not at logic %d" $what $value $wanted]
    }
}

proc kit_compare::supplied {figures vdd deck} {
    variable supply_gap
    ngspice::require $figures supply $deck
    set supply [dict get $figures supply]
    if {abs($supply - $vdd) > $supply_gap} {
        error "kit_compare: $deck ran at a supply of $supply V, the corner's is $vdd V"
    }
}

# Per design, from what the deck printed: cases (pin, side, rise, fall and
# energy, in s and J) and leakage (W, one value per input state).
proc kit_compare::results {figures comparison vdd load timing deck} {
    dict with comparison {}
    set cases  [cases $comparison]
    set states [card::vectors $inputs]

    supplied $figures $vdd $deck

    set results [dict create]
    set d 0
    foreach name [dict keys $designs] {
        incr d
        set leakage {}
        set s 0
        foreach state $states {
            set keys [list d$d.s$s.power d$d.s$s.output]
            ngspice::require $figures $keys $deck
            level [dict get $figures d$d.s$s.output] [arcs::evaluate $function $state] \
                $vdd "$name output at [assignment $state]"
            lappend leakage [dict get $figures d$d.s$s.power]
            incr s
        }

        set measured {}
        set c 0
        foreach case $cases {
            incr c
            set values [dict create]
            foreach key {rise fall charge switched initial middle end} {
                ngspice::require $figures d$d.c$c.$key $deck
                dict set values $key [dict get $figures d$d.c$c.$key]
            }
            set pin [dict get $case pin]
            set side [dict get $case side]
            set what "$name output with $pin pulsed and [side_text $side]"
            level [dict get $values middle] \
                [arcs::evaluate $function [dict merge $side [dict create $pin 1]]] \
                $vdd "$what, before $pin falls"
            level [dict get $values end] \
                [arcs::evaluate $function [dict merge $side [dict create $pin 0]]] \
                $vdd "$what, at the end"
            foreach edge {rise fall} {
                if {[dict get $values $edge] <= 0} {
                    error "kit_compare: $what has a $edge delay of\
                           [dict get $values $edge] s"
                }
            }
            set energy [cycle_energy $vdd $load [dict get $values charge] \
                            [dict get $values initial] [dict get $values switched] $timing]
            lappend measured [dict create pin $pin side $side \
                                  rise [dict get $values rise] fall [dict get $values fall] \
                                  energy $energy]
        }
        dict set results $name [dict create cases $measured leakage $leakage]
    }
    return $results
}

# Write and run the deck of one comparison in folder. Paths are made
# absolute, because ngspice runs inside folder.
proc kit_compare::measure {folder label comparison header netlists vdd load timing} {
    set deck kit_compare_$label.sp
    set text [deck [title $label $comparison] [file normalize $header] [normalized $netlists] \
                  $comparison $vdd $load $timing]
    set figures [run_deck $folder $deck $text]
    return [results $figures $comparison $vdd $load $timing $deck]
}

proc kit_compare::title {label comparison} {
    return "kit comparison $label: [join [dict keys [dict get $comparison designs]] {, }]"
}

proc kit_compare::normalized {paths} {
    set result {}
    foreach path $paths {
        lappend result [file normalize $path]
    }
    return $result
}

proc kit_compare::run_deck {folder deck text} {
    set handle [open [file join $folder $deck] w]
    puts -nonewline $handle $text
    close $handle
    return [ngspice::figures [ngspice::run $folder $deck]]
}

# ----------------------------------------------------------------------------
# Flip-flop waveforms
# ----------------------------------------------------------------------------

proc kit_compare::rail {level} {
    return [expr {$level ? "{vdd}" : 0}]
}

# Source from an initial logic level through edges {TIME LEVEL}, each a
# straight ramp starting at TIME. Times carry nine digits, because six
# would round a ramp at 20 us to a multiple of 100 ps.
proc kit_compare::waveform {initial edges rise fall} {
    set level $initial
    set points [list 0 [rail $level]]
    foreach edge $edges {
        lassign $edge time next
        set ramp [expr {$next ? $rise : $fall}]
        lappend points [format %.9g $time] [rail $level] \
            [format %.9g [expr {$time + $ramp}]] [rail $next]
        set level $next
    }
    return "pwl([join $points " "])"
}

# Edge times of the clocked run. RESET_B falls at start and rises after a
# hold, then CLK rises at each of clocks. D rises at the first of data
# and falls at the second, and the run stops at the third, where D would
# rise again. The energy window runs from the first of data to stop, two
# whole cycles that start and end with CLK low, D low and Q low.
proc kit_compare::clocking {slew load thresholds} {
    variable start
    variable settle
    variable settle_per
    variable ramp_steps
    variable least_step
    set rise    [ramp $slew [dict get $thresholds rise]]
    set fall    [ramp $slew [dict get $thresholds fall]]
    set hold    [expr {$settle + $settle_per * $load}]
    set release [expr {$start + $fall + $hold}]
    set period  [expr {$rise + $hold + $fall + $hold}]
    set clocks {}
    set data {}
    for {set cycle 0} {$cycle < 3} {incr cycle} {
        set edge [expr {$release + $rise + $hold + $cycle * $period}]
        lappend clocks $edge
        lappend data [expr {$edge + $rise + $hold + $fall + $hold / 2}]
    }
    set step [expr {max($least_step, min($rise, $fall) / $ramp_steps)}]
    return [dict create rise $rise fall $fall hold $hold start $start release $release \
                clocks $clocks data $data window [lindex $data 0] stop [lindex $data 2] \
                cycles 2 step $step]
}

# Edge times of the leakage run. After the reset pulse D takes the stored
# value and CLK rises, and four long holds follow, named in states by CLK
# and by D against the stored value: CLK high and D the same, CLK high
# and D moved, CLK low and D moved, CLK low and D back. ends holds the
# end of each hold, ticks the CLK edges and moves the D edges for each
# stored value.
proc kit_compare::holding {clocking} {
    variable leak_hold
    variable leak_step
    dict with clocking {}
    set ramp [expr {max($rise, $fall)}]
    set loaded [expr {$release + $rise + $hold}]
    set clock [expr {$loaded + $ramp + $hold}]
    set ends {}
    set time $clock
    foreach state {0 1 2 3} {
        set time [expr {$time + $ramp + $leak_hold}]
        lappend ends $time
    }
    lassign $ends moved low back
    set moves [dict create \
        0 [list [list $moved 1] [list $back 0]] \
        1 [list [list $loaded 1] [list $moved 0] [list $back 1]]]
    return [dict create rise $rise fall $fall start $start release $release \
                ticks [list [list $clock 1] [list $low 0]] moves $moves ends $ends \
                states {"CLK high, D the same" "CLK high, D moved" "CLK low, D moved"
                    "CLK low, D back"} \
                stop [lindex $ends end] step $leak_step]
}

# ----------------------------------------------------------------------------
# Flip-flop decks
# ----------------------------------------------------------------------------

proc kit_compare::deck_head {title header netlists} {
    set lines [list "* $title" ".include \"$header\""]
    foreach path $netlists {
        lappend lines ".include \"$path\""
    }
    return $lines
}

# One copy of a flip-flop on nets suffixed by tag, with sources of its
# own from a dict of lower-case pin and waveform.
proc kit_compare::flipflop_copy {body tag sources load} {
    set lines [list "vvdd_$tag vdd_$tag 0 {vdd}"]
    dict for {pin wave} $sources {
        lappend lines "v${pin}_$tag ${pin}_$tag 0 $wave"
    }
    lappend lines {*}[place $body $tag]
    foreach pin {q q_n} {
        lappend lines "cload_${pin}_$tag ${pin}_$tag 0 [format %.6g $load]"
    }
    return $lines
}

# Copy dD of each design runs the clocking. The run prints supply and,
# for each copy, dD.rise and dD.fall (clock to Q of the captured 1 and
# 0), dD.charge (VDD charge over the energy window) and dD.P.q and
# dD.P.q_n, the outputs at point P: reset (before the first clock), one
# (before the third) and zero (at the end).
proc kit_compare::clocked_deck {title header netlists comparison vdd load clocking} {
    dict with clocking {}
    set half [expr {$vdd * 0.5}]
    set lines [deck_head $title $header $netlists]

    # Sources
    set ticks {}
    foreach edge $clocks {
        lappend ticks [list $edge 1] [list [expr {$edge + $rise + $hold}] 0]
    }
    set sources [dict create \
        clk     [waveform 0 $ticks $rise $fall] \
        d       [waveform 0 [list [list [lindex $data 0] 1] [list [lindex $data 1] 0]] \
                     $rise $fall] \
        reset_b [waveform 1 [list [list $start 0] [list $release 1]] $rise $fall]]

    # Copies
    set d 0
    dict for {name body} [dict get $comparison designs] {
        incr d
        lappend lines "" "* $name, clocked"
        lappend lines {*}[flipflop_copy $body d$d $sources $load]
    }
    set designs $d

    # Run and measures
    set step [format %.6g $step]
    lappend lines "" ".control" "set num_threads=1" "tran $step [format %.6g $stop] 0 $step" \
        "let supply = v(vdd_d1)\[0\]" "echo \"supply = \$&supply\"" "let last = length(time) - 1"
    lassign [lmap edge $clocks {format %.6g $edge}] first second third
    for {set d 1} {$d <= $designs} {incr d} {
        lappend lines \
            "meas tran rise_d$d trig v(clk_d$d) val=$half rise=1 td=$second\
                targ v(q_d$d) val=$half rise=1 td=$second" \
            "meas tran fall_d$d trig v(clk_d$d) val=$half rise=1 td=$third\
                targ v(q_d$d) val=$half fall=1 td=$third" \
            "meas tran charge_d$d integ i(vvdd_d$d) from=[format %.6g $window]\
                to=[format %.6g $stop]"
        set keys {rise fall charge}
        foreach pin {q q_n} {
            lappend lines \
                "meas tran reset_${pin}_d$d find v(${pin}_d$d) at=$first" \
                "meas tran one_${pin}_d$d find v(${pin}_d$d) at=$third" \
                "let zero_${pin}_d$d = v(${pin}_d$d)\[last\]"
            lappend keys reset_$pin one_$pin zero_$pin
        }
        foreach key $keys {
            set shown [regsub {_(q|q_n)$} $key {.\1}]
            lappend lines "echo \"d$d.$shown = \$&${key}_d$d\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Copy dDhV of each design stores V through the holding. The run prints
# supply and, for each copy and hold S, dD.hV.sS.power (from VDD and the
# inputs, over the last tail of the hold), dD.hV.sS.before (over the tail
# before it) and dD.hV.sS.q and .q_n (outputs where the last tail starts).
proc kit_compare::leakage_deck {title header netlists comparison load holding} {
    variable leak_tail
    dict with holding {}
    set lines [deck_head $title $header $netlists]

    # Copies
    set d 0
    dict for {name body} [dict get $comparison designs] {
        incr d
        foreach value {0 1} {
            set sources [dict create \
                clk     [waveform 0 $ticks $rise $fall] \
                d       [waveform 0 [dict get $moves $value] $rise $fall] \
                reset_b [waveform 1 [list [list $start 0] [list $release 1]] $rise $fall]]
            lappend lines "" "* $name, holding $value"
            lappend lines {*}[flipflop_copy $body d${d}h$value $sources $load]
        }
    }
    set designs $d

    # Run and measures. Gear integration, because trapezoidal steps of
    # 10 ns rang on the source currents and moved the averages by up to
    # 9 %. Gear agreed with trapezoidal steps of 1 ns within 0.1 %.
    lappend lines "" ".control" "set num_threads=1" "option method=gear" \
        "tran [format %.9g $step] [format %.9g $stop]" \
        "let supply = v(vdd_d1h0)\[0\]" "echo \"supply = \$&supply\""
    for {set d 1} {$d <= $designs} {incr d} {
        foreach value {0 1} {
            set tag d${d}h$value
            set terms {}
            foreach pin {vdd clk d reset_b} {
                lappend terms "v(${pin}_$tag) * i(v${pin}_$tag)"
            }
            lappend lines "let power_$tag = -([join $terms { + }])"
            set s 0
            foreach end $ends {
                set late  [format %.9g [expr {$end - $leak_tail}]]
                set early [format %.9g [expr {$end - 2 * $leak_tail}]]
                lappend lines \
                    "meas tran power_${tag}s$s avg power_$tag from=$late to=[format %.9g $end]" \
                    "meas tran before_${tag}s$s avg power_$tag from=$early to=$late" \
                    "meas tran q_${tag}s$s find v(q_$tag) at=$late" \
                    "meas tran q_n_${tag}s$s find v(q_n_$tag) at=$late"
                foreach key {power before q q_n} {
                    lappend lines "echo \"d$d.h$value.s$s.$key = \$&${key}_${tag}s$s\""
                }
                incr s
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Flip-flop results
# ----------------------------------------------------------------------------

# Per design, from what the clocked deck printed: rise and fall (clock to
# Q, s) and energy (J per cycle).
proc kit_compare::clocked_results {figures comparison vdd load clocking deck} {
    supplied $figures $vdd $deck
    set results [dict create]
    set d 0
    foreach name [dict keys [dict get $comparison designs]] {
        incr d
        set values [dict create]
        foreach key {rise fall charge reset.q reset.q_n one.q one.q_n zero.q zero.q_n} {
            ngspice::require $figures d$d.$key $deck
            dict set values $key [dict get $figures d$d.$key]
        }
        foreach {point stored what} {
            reset 0 "after the reset pulse"
            one   1 "after capturing 1"
            zero  0 "after capturing 0"
        } {
            level [dict get $values $point.q] $stored $vdd "$name Q $what"
            level [dict get $values $point.q_n] [expr {!$stored}] $vdd "$name Q_N $what"
        }
        foreach edge {rise fall} {
            if {[dict get $values $edge] <= 0} {
                error "kit_compare: $name has a clock to Q $edge of [dict get $values $edge] s"
            }
        }
        dict set results $name [dict create rise [dict get $values rise] \
            fall [dict get $values fall] \
            energy [clock_energy $vdd $load [dict get $values charge] [dict get $clocking cycles]]]
    }
    return $results
}

# Per design, the leakage power (W) of each stored value and hold. A hold
# whose power moved by more than leak_drift over its last two tails has
# not settled and fails.
proc kit_compare::leakage_results {figures comparison vdd holding deck} {
    variable leak_drift
    supplied $figures $vdd $deck
    set results [dict create]
    set d 0
    foreach name [dict keys [dict get $comparison designs]] {
        incr d
        set powers {}
        foreach value {0 1} {
            set s 0
            foreach state [dict get $holding states] {
                set prefix d$d.h$value.s$s
                ngspice::require $figures [list $prefix.power $prefix.before $prefix.q \
                                               $prefix.q_n] $deck
                set what "$name storing $value, $state"
                level [dict get $figures $prefix.q] $value $vdd "$what, Q"
                level [dict get $figures $prefix.q_n] [expr {!$value}] $vdd "$what, Q_N"
                set power  [dict get $figures $prefix.power]
                set before [dict get $figures $prefix.before]
                if {abs($power - $before) > $leak_drift * abs($power)} {
                    error [format "kit_compare: %s drew %.4g W and then %.4g W, not settled" \
                               $what $before $power]
                }
                lappend powers $power
                incr s
            }
        }
        dict set results $name $powers
    }
    return $results
}

# Run both decks of one flip-flop comparison in folder and hand back, per
# design, rise, fall, energy and leakage (one power per hold).
proc kit_compare::flipflop_measure {folder label comparison header netlists vdd load clocking} {
    set header [file normalize $header]
    set files [normalized $netlists]
    set title [title $label $comparison]

    set deck kit_compare_$label.sp
    set text [clocked_deck $title $header $files $comparison $vdd $load $clocking]
    set results [clocked_results [run_deck $folder $deck $text] $comparison $vdd $load \
                     $clocking $deck]

    set deck kit_compare_${label}_leakage.sp
    set holding [holding $clocking]
    set text [leakage_deck "$title, leakage" $header $files $comparison $load $holding]
    set leakage [leakage_results [run_deck $folder $deck $text] $comparison $vdd $holding $deck]

    dict for {name powers} $leakage {
        dict set results $name leakage $powers
    }
    return $results
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# Subcircuits that a netlist defines, in lower case as ngspice reads them.
proc kit_compare::subcircuits {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kit_compare: no readable netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Every cell of the comparisons must come from the netlist that signoff
# hands the bench, so that no stale extraction is compared. Every missing
# cell is named at once.
proc kit_compare::check_netlist {cells path} {
    set defined [subcircuits $path]
    set missing {}
    foreach cell $cells {
        if {[string tolower $cell] ni $defined} {
            lappend missing $cell
        }
    }
    if {[llength $missing]} {
        error "kit_compare: $path holds no subcircuit [join $missing {, }];\
            list every compared cell in the bench's cell"
    }
}

# Comparisons named on the command line, combinational and flip-flop apart.
proc kit_compare::selected {labels} {
    variable comparisons
    variable flipflops
    set known [join [concat [dict keys $comparisons] [dict keys $flipflops]] {, }]
    if {[llength $labels] == 0} {
        error "kit_compare: name the comparisons to run ($known)"
    }
    set combinational [dict create]
    set sequential [dict create]
    foreach label $labels {
        if {[dict exists $comparisons $label]} {
            dict set combinational $label [dict get $comparisons $label]
        } elseif {[dict exists $flipflops $label]} {
            dict set sequential $label [dict get $flipflops $label]
        } else {
            error "kit_compare: no comparison $label ($known)"
        }
    }
    return [list $combinational $sequential]
}

proc kit_compare::main {labels} {
    global env
    variable kit_liberty
    variable slew
    variable load
    variable pattern

    lassign [selected $labels] combinational sequential
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "kit_compare: $name is not set; run this bench from signoff"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![regexp $pattern $vdd] || $vdd <= 0} {
        error "kit_compare: SIGNOFF_VDD is '$vdd', not a supply"
    }
    if {![file readable $env(SIGNOFF_HEADER)]} {
        error "kit_compare: no readable header $env(SIGNOFF_HEADER)"
    }

    set cells {}
    foreach comparison [concat [dict values $combinational] [dict values $sequential]] {
        lappend cells {*}[cells $comparison]
    }
    set cells [lsort -unique $cells]
    set netlist $env(SIGNOFF_NETLIST)
    check_netlist $cells $netlist
    set library [liberty::read [file join [ngspice::pdk_root] {*}$kit_liberty] \
                     [lsearch -all -inline -glob $cells sg13g2_*]]
    set thresholds [thresholds $library]

    set lines {}
    set timing [timing $slew $load $thresholds]
    dict for {label comparison} $combinational {
        set results [measure $env(SIGNOFF_DIR) "${label}_$env(SIGNOFF_CORNER)" $comparison \
                         $env(SIGNOFF_HEADER) [list $netlist] $vdd $load $timing]
        lappend lines {*}[report $comparison $results]
    }

    set clocking [clocking $slew $load $thresholds]
    dict for {label comparison} $sequential {
        set results [flipflop_measure $env(SIGNOFF_DIR) "${label}_$env(SIGNOFF_CORNER)" \
                         $comparison $env(SIGNOFF_HEADER) [list $netlist] $vdd $load $clocking]
        lappend lines {*}[flipflop_report $comparison $results]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
