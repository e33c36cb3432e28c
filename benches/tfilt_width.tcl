# ============================================================================
# tfilt_width.tcl    fuv_tfilt_1 filter width bench, high and low pulses
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ngspice.tcl]
source [file join $root char grid.tcl]

namespace eval tfilt_width {
    # datasheet slew (20 % to 80 %) and load
    variable slew_ps
    variable load_ff
    lassign [char::datasheet_point ps fF] slew_ps load_ff

    # width search, final bracket 1950 / 2^10 = 1.9 ps
    variable lower_ps         50
    variable upper_ps         2000
    variable steps            10

    # Y follows A's trailing edge through half the supply within 0.84 ns
    # at ss on the schematic. The settling time leaves room for parasitics,
    # and every run checks Y at its end.
    variable start_ps         200
    variable settle_ps        2000
    variable max_step_ps      2

    # shares of the supply
    variable half             0.5
    variable margin           0.1

    # check pulses against the width
    variable under            0.9
    variable over             1.1

    # applied against asked width
    variable applied_error_ps 0.5
}

# Rail-to-rail time of the straight input ramp.
proc tfilt_width::ramp_ps {} {
    variable slew_ps
    return [expr {$slew_ps / 0.6}]
}

# ----------------------------------------------------------------------------
# Width search
# ----------------------------------------------------------------------------

proc tfilt_width::decision {passes width} {
    set result [{*}$passes $width]
    if {![string is boolean -strict $result]} {
        error "tfilt_width: no pass or remove decision at $width ps: '$result'"
    }
    return [expr {$result ? 1 : 0}]
}

# Bisect the pulse width between a lower bound that must be removed and an
# upper bound that must pass, with exactly the given number of halvings.
# passes is a command prefix called with a width in ps. Returns the final
# bracket {removed passed}.
proc tfilt_width::bisect {lower upper steps passes} {
    if {!($lower < $upper)} {
        error "tfilt_width: cannot bracket: lower bound $lower ps is not below\
            upper bound $upper ps"
    }
    if {[decision $passes $lower]} {
        error "tfilt_width: cannot bracket: a $lower ps pulse already passes"
    }
    if {![decision $passes $upper]} {
        error "tfilt_width: cannot bracket: a $upper ps pulse is still removed"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[decision $passes $middle]} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [list $lower $upper]
}

# The reported width is the middle of the final bracket.
proc tfilt_width::middle {bracket} {
    lassign $bracket lower upper
    return [expr {($lower + $upper) / 2.0}]
}

# ----------------------------------------------------------------------------
# Decisions on the output
# ----------------------------------------------------------------------------

# Resting rail of A and Y, and the direction of a pulse.
proc tfilt_width::rest {polarity vdd} {
    switch -- $polarity {
        high    { return [list 0.0 1] }
        low     { return [list $vdd -1] }
        default { error "tfilt_width: unknown polarity '$polarity'" }
    }
}

# A finite number from a run's summary.
proc tfilt_width::value {summary name} {
    if {![dict exists $summary $name]} {
        error "tfilt_width: no $name in the run's summary"
    }
    set value [dict get $summary $name]
    if {![string is double -strict $value] || $value != $value
            || !(abs($value) < 1e30)} {
        error "tfilt_width: $name '$value' is not a finite number"
    }
    return $value
}

# How far Y went toward the other rail, and away from it past its own,
# from a summary dict holding ymin_v and ymax_v.
proc tfilt_width::excursions {polarity summary vdd} {
    lassign [rest $polarity $vdd] rail sign
    set ymin [value $summary ymin_v]
    set ymax [value $summary ymax_v]
    if {$sign > 0} {
        return [list [expr {$ymax - $rail}] [expr {$rail - $ymin}]]
    }
    return [list [expr {$rail - $ymin}] [expr {$ymax - $rail}]]
}

# Y crossed half the supply.
proc tfilt_width::passed {polarity summary vdd} {
    variable half
    lassign [excursions $polarity $summary $vdd] toward
    return [expr {$toward > $half * $vdd}]
}

# Y stayed within the margin of its resting rail throughout.
proc tfilt_width::removed {polarity summary vdd} {
    variable margin
    lassign [excursions $polarity $summary $vdd] toward away
    return [expr {$toward <= $margin * $vdd && $away <= $margin * $vdd}]
}

# Y came within the margin of the other rail.
proc tfilt_width::reached {polarity summary vdd} {
    variable margin
    lassign [excursions $polarity $summary $vdd] toward
    return [expr {$toward >= (1.0 - $margin) * $vdd}]
}

# A run counts only when the applied pulse had the asked width and Y was
# within the margin of its resting rail at the start and at the end.
proc tfilt_width::check_run {polarity summary vdd width} {
    variable margin
    variable applied_error_ps
    set applied [value $summary applied_ps]
    if {abs($applied - $width) > $applied_error_ps} {
        error "tfilt_width: a $width ps $polarity pulse was applied as $applied ps"
    }
    lassign [rest $polarity $vdd] rail
    set start [value $summary ystart_v]
    if {abs($start - $rail) > $margin * $vdd} {
        error "tfilt_width: Y was not resting at $rail V before a $polarity pulse\
            ($start V)"
    }
    set end [value $summary yend_v]
    if {abs($end - $rail) > $margin * $vdd} {
        error "tfilt_width: Y had not settled after a $width ps $polarity pulse\
            ($end V at the end)"
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Input waveform as PWL time (ps) and value pairs. Both edges have the
# slope of the stated slew and the width is taken at half the supply.
# A pulse narrower than the ramp becomes a triangle that turns back
# before the rail, which keeps its width at half the supply exact.
proc tfilt_width::pulse {polarity width vdd} {
    variable start_ps
    if {!($width > 0)} {
        error "tfilt_width: pulse width $width ps is not positive"
    }
    lassign [rest $polarity $vdd] resting sign
    set ramp [ramp_ps]
    set end [expr {$start_ps + $width + $ramp}]
    set points [list 0 $resting $start_ps $resting]
    if {$width >= $ramp} {
        set far [expr {$vdd - $resting}]
        lappend points [expr {$start_ps + $ramp}] $far \
            [expr {$start_ps + $width}] $far
    } else {
        set height [expr {$vdd * (0.5 + 0.5 * $width / $ramp)}]
        set peak [expr {$sign > 0 ? $height : $vdd - $height}]
        lappend points [expr {$start_ps + ($ramp + $width) / 2.0}] $peak
    }
    lappend points $end $resting
    return $points
}

# The run ends half a step off the grid of the max step. ngspice lands
# the quiet stretch on multiples of the max step, and a stop time on that
# grid leaves a last step of about 1e-22 s in which the run fails with
# "timestep too small".
proc tfilt_width::off_grid {time} {
    variable max_step_ps
    return [expr {(ceil($time / $max_step_ps) + 0.5) * $max_step_ps}]
}

proc tfilt_width::stop_ps {width} {
    variable start_ps
    variable settle_ps
    return [off_grid [expr {$start_ps + $width + [ramp_ps] + $settle_ps}]]
}

proc tfilt_width::deck {header netlist polarity width vdd} {
    variable load_ff
    variable max_step_ps
    set pwl {}
    foreach {time value} [pulse $polarity $width $vdd] {
        lappend pwl [format %.4fp $time] [format %.6g $value]
    }
    set stop [format %.4fp [stop_ps $width]]
    set half [format %.6g [expr {$vdd * 0.5}]]
    lassign [expr {$polarity eq "high" ? "rise fall" : "fall rise"}] leading trailing
    set applied "meas tran applied trig v(a) val=$half $leading=1\
        targ v(a) val=$half $trailing=1"

    # The supply takes the same number as the decisions, not the header's
    # vdd parameter.
    return [join [list \
        "* fuv_tfilt_1 filter width, [format %.4f $width] ps $polarity pulse" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        "Vdd   VDD 0 $vdd" \
        "Vss   VSS 0 0" \
        "Va    A   0 pwl([join $pwl { }])" \
        "X1    Y A VDD VSS fuv_tfilt_1" \
        "Cload Y   0 ${load_ff}f" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(a) v(y)" \
        "tran 1p $stop 0 ${max_step_ps}p" \
        $applied \
        "let applied_ps = applied * 1e12" \
        "let ymin_v = vecmin(v(y))" \
        "let ymax_v = vecmax(v(y))" \
        "let last = length(time) - 1" \
        "let ystart_v = v(y)\[0\]" \
        "let yend_v = v(y)\[last\]" \
        "echo \"applied_ps = \$&applied_ps\"" \
        "echo \"ymin_v = \$&ymin_v\"" \
        "echo \"ymax_v = \$&ymax_v\"" \
        "echo \"ystart_v = \$&ystart_v\"" \
        "echo \"yend_v = \$&yend_v\"" \
        ".endc" \
        ".end" ""] \n]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One run of a pulse. setup holds folder, header, netlist and vdd.
# Returns the summary of Y after checking the run.
proc tfilt_width::simulate {setup polarity width} {
    variable runs
    dict with setup {}
    incr runs
    set name [format "tfilt_width_%02d.sp" $runs]
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle [deck $header $netlist $polarity $width $vdd]
    close $handle
    set summary [ngspice::figures [ngspice::run $folder $name]]
    ngspice::require $summary {applied_ps ymin_v ymax_v ystart_v yend_v} $name
    check_run $polarity $summary $vdd $width
    return $summary
}

proc tfilt_width::passes_at {setup polarity width} {
    return [passed $polarity [simulate $setup $polarity $width] [dict get $setup vdd]]
}

proc tfilt_width::setup {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "tfilt_width: $name is not set; run this bench from signoff"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "tfilt_width: SIGNOFF_VDD '$vdd' is not a positive number"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "tfilt_width: SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($name)] || ![file readable $env($name)]} {
            error "tfilt_width: no readable $name file $env($name)"
        }
    }
    return [dict create \
        folder  [file normalize $env(SIGNOFF_DIR)] \
        header  [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] \
        vdd     $vdd]
}

proc tfilt_width::main {} {
    variable lower_ps
    variable upper_ps
    variable steps
    variable under
    variable over
    variable runs 0

    set setup [setup]
    set vdd [dict get $setup vdd]
    set figures {}
    foreach polarity {high low} {
        set bracket [bisect $lower_ps $upper_ps $steps \
                         [list tfilt_width::passes_at $setup $polarity]]
        set width [middle $bracket]
        set short [simulate $setup $polarity [expr {$width * $under}]]
        set long  [simulate $setup $polarity [expr {$width * $over}]]
        lappend figures \
            ${polarity}_ps            [format %.1f $width] \
            ${polarity}_under_removed [removed $polarity $short $vdd] \
            ${polarity}_over_passed   [reached $polarity $long $vdd]
    }

    foreach name {high_ps low_ps high_under_removed high_over_passed
                  low_under_removed low_over_passed} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tfilt_width::main} message]} {
        puts stderr $message
        exit 1
    }
}
