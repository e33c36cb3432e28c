# ============================================================================
# kit_compare.tcl    fuvote cells against kit cells, same ramp and load
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ngspice.tcl]
source [file join $root tools liberty.tcl]
source [file join $root tools card.tcl]
source [file join $root char arcs.tcl]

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

namespace eval kit_compare {
    # datasheet point: input slew (s) and output load (F)
    variable slew        96.6e-12
    variable load        23.4e-15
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
    variable extracted   [file join $::root build extracted]
    variable own_cell    fuv_inv_2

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

# Per design, from what the deck printed: cases (pin, side, rise, fall and
# energy, in s and J) and leakage (W, one value per input state).
proc kit_compare::results {figures comparison vdd load timing deck} {
    variable supply_gap
    dict with comparison {}
    set cases  [cases $comparison]
    set states [card::vectors $inputs]

    ngspice::require $figures supply $deck
    set supply [dict get $figures supply]
    if {abs($supply - $vdd) > $supply_gap} {
        error "kit_compare: $deck ran at a supply of $supply V, the corner's is $vdd V"
    }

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
    set files {}
    foreach path $netlists {
        lappend files [file normalize $path]
    }
    set text [deck "kit comparison $label: [join [dict keys [dict get $comparison designs]] {, }]" \
                  [file normalize $header] $files $comparison $vdd $load $timing]
    set handle [open [file join $folder $deck] w]
    puts -nonewline $handle $text
    close $handle
    set figures [ngspice::figures [ngspice::run $folder $deck]]
    return [results $figures $comparison $vdd $load $timing $deck]
}

# Netlist of each cell: the bench's own cell from signoff, every other
# from the extracted folder. Every missing file is named at once.
proc kit_compare::netlists {cells folder own} {
    set paths [dict create]
    set missing {}
    foreach cell $cells {
        if {[dict exists $own $cell]} {
            set path [dict get $own $cell]
        } else {
            set path [file join $folder $cell.spice]
        }
        if {![file isfile $path] || ![file readable $path]} {
            lappend missing "$cell ($path)"
        }
        dict set paths $cell $path
    }
    if {[llength $missing]} {
        error "kit_compare: no extracted netlist for [join $missing {, }]; run signoff extract"
    }
    return $paths
}

proc kit_compare::main {} {
    global env
    variable comparisons
    variable extracted
    variable own_cell
    variable kit_liberty
    variable slew
    variable load
    variable pattern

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
    foreach {label comparison} $comparisons {
        lappend cells {*}[cells $comparison]
    }
    set paths [netlists [lsort -unique $cells] $extracted \
                   [dict create $own_cell $env(SIGNOFF_NETLIST)]]
    set library [liberty::read [file join [ngspice::pdk_root] {*}$kit_liberty] \
                     [lsearch -all -inline -glob [lsort -unique $cells] sg13g2_*]]
    set timing [timing $slew $load [thresholds $library]]

    set lines {}
    foreach {label comparison} $comparisons {
        set files {}
        foreach cell [cells $comparison] {
            lappend files [dict get $paths $cell]
        }
        set results [measure $env(SIGNOFF_DIR) "${label}_$env(SIGNOFF_CORNER)" $comparison \
                         $env(SIGNOFF_HEADER) $files $vdd $load $timing]
        lappend lines {*}[report $comparison $results]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_compare::main} message]} {
        puts stderr $message
        exit 1
    }
}
