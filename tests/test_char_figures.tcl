# ============================================================================
# test_char_figures.tcl    fuv_inv_2 Liberty figures against own ngspice runs
# ============================================================================

source [file join $root tools ngspice.tcl]
source [file join $root tools liberty.tcl]
source [file join $root char grid.tcl]
set keep_scratch 0

set header    [file join $root build char tt header.spice]
set extracted [file join $root build extracted fuv_inv_2.spice]
set library   [file join $root build lib fuvote_tt.lib]
set schematic [file join $root cells fuv_inv_2 fuv_inv_2.cdl]

# ----------------------------------------------------------------------------
# Point and limits
# ----------------------------------------------------------------------------

# stated grid point (ns, pF)
lassign [char::datasheet_point] point_slew point_load

# input train (s)
set train_half    1.5e-9
set train_delay   0.2e-9
set train_lead    0.1e-9
set train_periods 3
set train_step    1e-12

# constant-current charge of pin A (A, s)
set charge_current 5e-6
set charge_start   0.1e-9
set charge_edge    1e-12
set charge_stop    3e-9

# relative limits
set energy_limit      0.02
set leakage_limit     0.03
set capacitance_limit 0.01

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc simulate {name text names} {
    global scratch keep_scratch
    set handle [open [file join $scratch $name] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {ngspice::run $scratch $name} output]} {
        set keep_scratch 1
        error $output
    }
    set figures [ngspice::figures $output]
    ngspice::require $figures $names $name
    return $figures
}

proc supply {header} {
    set handle [open [need $header]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]
        || ![string is double -strict $vdd]} {
        error "no .param vdd in $header"
    }
    return $vdd
}

proc agree {what unit simulated stated limit} {
    foreach {side value} [list simulated $simulated Liberty $stated] {
        if {![string is double -strict $value]} {
            error "$what: $side value '$value' is not a number"
        }
    }
    set apart [expr {$stated == 0 ? Inf : abs($simulated - $stated) / abs($stated)}]
    if {$apart > $limit} {
        error [format "%s: simulated %.5g %s, Liberty %.5g %s, %.2f %% apart, limit %g %%" \
                   $what $simulated $unit $stated $unit [expr {100 * $apart}] \
                   [expr {100 * $limit}]]
    }
    return ok
}

proc rejected {what unit simulated stated limit} {
    if {![catch {agree $what $unit $simulated $stated $limit} message]} {
        return passed
    }
    if {![string match "$what: simulated *, Liberty *, limit *" $message]} {
        return "wrong message: $message"
    }
    return caught
}

# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

# Figures of fuv_inv_2 at the stated point, in J, W and F.
proc stated {path} {
    global point_slew point_load
    set library [liberty::read [need $path] fuv_inv_2]
    set cell [liberty::cell $library fuv_inv_2]
    set energy      [liberty::scale $library energy]
    set power       [liberty::scale $library leakage_power]
    set capacitance [liberty::scale $library capacitance]

    set powers [liberty::powers $cell Y A]
    set figures [dict create]
    foreach key {rise_power fall_power} {
        dict set figures $key \
            [expr {[liberty::largest $powers $key $point_slew $point_load] * $energy}]
    }

    foreach pair [liberty::leakage_states $cell] {
        lassign $pair when value
        switch -- [string map {" " ""} $when] {
            !A { dict set figures leakage_low  [expr {$value * $power}] }
            A  { dict set figures leakage_high [expr {$value * $power}] }
        }
    }
    foreach {key when} {leakage_low !A leakage_high A} {
        if {![dict exists $figures $key]} {
            error "$path: fuv_inv_2 has no leakage_power when \"$when\""
        }
    }

    set pin [liberty::pin $cell A]
    foreach edge {rise fall} {
        dict set figures capacitance_$edge \
            [expr {[liberty::capacitance $pin $edge] * $capacitance}]
    }
    return $figures
}

proc liberty_figure {key} {
    global library
    return [dict get [once stated $library] $key]
}

# ----------------------------------------------------------------------------
# Energy from a periodic input train
# ----------------------------------------------------------------------------

# Two extra copies of the cell, held with A low and A high on supplies of
# their own, give the leakage currents from the same .op.
proc train_deck {header netlist vdd} {
    global point_slew point_load train_half train_delay train_periods train_step
    set ramp  [expr {$point_slew * 1e-9 / 0.6}]
    set width [expr {$train_half - $ramp}]
    set stop  [expr {$train_delay + $train_periods * 2 * $train_half}]
    lassign [train_windows] first middle last
    return [join [list \
        "* fuv_inv_2 periodic input train, extracted netlist" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "Vdd      VDD   0 $vdd" \
        "Vss      VSS   0 0" \
        "Va       A     0 pulse(0 $vdd $train_delay $ramp $ramp $width [expr {2 * $train_half}])" \
        "Xdut     Y     A     VDD   VSS   fuv_inv_2" \
        "Cload    Y     0 [expr {$point_load * 1e-12}]" \
        "" \
        "Vdd_low  dlow  0 $vdd" \
        "Vss_low  slow  0 0" \
        "Va_low   alow  0 0" \
        "Xlow     ylow  alow  dlow  slow  fuv_inv_2" \
        "Vdd_high dhigh 0 $vdd" \
        "Vss_high shigh 0 0" \
        "Va_high  ahigh 0 $vdd" \
        "Xhigh    yhigh ahigh dhigh shigh fuv_inv_2" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let low_vdd = -i(vdd_low)" \
        "let high_vdd = -i(vdd_high)" \
        "let low_mixed = (i(vss_low) - i(vdd_low)) / 2" \
        "let high_mixed = (i(vss_high) - i(vdd_high)) / 2" \
        "echo \"low_vdd = \$&low_vdd\"" \
        "echo \"high_vdd = \$&high_vdd\"" \
        "echo \"low_mixed = \$&low_mixed\"" \
        "echo \"high_mixed = \$&high_mixed\"" \
        "tran $train_step $stop 0 $train_step" \
        "let mixed = (i(vss) - i(vdd)) / 2" \
        "meas tran cycle_vdd avg i(vdd) from=$first to=$last" \
        "meas tran y_fall_mixed avg mixed from=$first to=$middle" \
        "meas tran y_rise_mixed avg mixed from=$middle to=$last" \
        "echo \"cycle_vdd = \$&cycle_vdd\"" \
        "echo \"y_fall_mixed = \$&y_fall_mixed\"" \
        "echo \"y_rise_mixed = \$&y_rise_mixed\"" \
        ".endc" \
        ".end" ""] \n]
}

# Last period, from just before A rises to just before A rises again.
proc train_windows {} {
    global train_half train_delay train_lead train_periods
    set first [expr {$train_delay - $train_lead + ($train_periods - 1) * 2 * $train_half}]
    return [list $first [expr {$first + $train_half}] [expr {$first + 2 * $train_half}]]
}

# Energies in J: the whole period from the VDD source alone, and each half
# period from the mean of VDD and VSS charge as the characteriser defines it.
proc train {header netlist} {
    global point_load train_half train_lead
    need $netlist
    set vdd [supply $header]
    set figures [simulate train.sp [train_deck $header $netlist $vdd] \
                     {low_vdd high_vdd low_mixed high_mixed cycle_vdd y_fall_mixed y_rise_mixed}]
    dict with figures {}

    set load     [expr {$point_load * 1e-12}]
    set period   [expr {2 * $train_half}]
    set settled  [expr {$train_half - $train_lead}]
    set cycle    [expr {$vdd * (-$cycle_vdd - ($low_vdd + $high_vdd) / 2) * $period
                        - $load * $vdd * $vdd}]
    set y_fall   [expr {$vdd * ($y_fall_mixed * $train_half
                                - $low_mixed * $train_lead - $high_mixed * $settled)
                        - 0.5 * $load * $vdd * $vdd}]
    set y_rise   [expr {$vdd * ($y_rise_mixed * $train_half
                                - $high_mixed * $train_lead - $low_mixed * $settled)
                        - 0.5 * $load * $vdd * $vdd}]
    return [dict create cycle $cycle rise $y_rise fall $y_fall]
}

proc energy {key} {
    global header extracted
    return [dict get [once train $header $extracted] $key]
}

# ----------------------------------------------------------------------------
# Leakage from the schematic
# ----------------------------------------------------------------------------

# The CDL's M devices become X instances, as the kit's lv devices are
# subcircuits, and their source and drain areas come from the kit's ng
# formula. pre_layout=0 is set as in the extracted netlist, because the
# kit's pre-layout default lengthens the gate overlap by about 9 nm to
# stand in for wiring, which raises the gate current into A by 17 % with
# A low.
proc schematic_subcircuit {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\.subckt\s+fuv_inv_2\M.*?\.ends[^\n]*} $text block]} {
        error "$path: no subcircuit fuv_inv_2"
    }
    set lines {}
    set devices 0
    foreach line [split $block \n] {
        if {[regexp -nocase {^m} $line]} {
            set line "X$line pre_layout=0"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} {
        error "$path: fuv_inv_2 has no transistors"
    }
    return [join $lines \n]
}

proc leakage_deck {header subcircuit vdd} {
    return [join [list \
        "* fuv_inv_2 leakage in both input states, schematic" \
        ".include $header" \
        $subcircuit \
        "" \
        "Vdd_low  dlow  0 $vdd" \
        "Vss_low  slow  0 0" \
        "Va_low   alow  0 0" \
        "Xlow     ylow  alow  dlow  slow  fuv_inv_2" \
        "Vdd_high dhigh 0 $vdd" \
        "Vss_high shigh 0 0" \
        "Va_high  ahigh 0 $vdd" \
        "Xhigh    yhigh ahigh dhigh shigh fuv_inv_2" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let low = -(v(dlow) * i(vdd_low) + v(alow) * i(va_low))" \
        "let high = -(v(dhigh) * i(vdd_high) + v(ahigh) * i(va_high))" \
        "echo \"leakage_low = \$&low\"" \
        "echo \"leakage_high = \$&high\"" \
        ".endc" \
        ".end" ""] \n]
}

# Leakage power in W delivered by VDD and the input source.
proc leakage {header path} {
    set vdd [supply $header]
    set text [leakage_deck $header [schematic_subcircuit $path] $vdd]
    return [simulate leakage.sp $text {leakage_low leakage_high}]
}

proc leakage_figure {key} {
    global header schematic
    return [dict get [once leakage $header $schematic] $key]
}

# ----------------------------------------------------------------------------
# Input capacitance from a constant current
# ----------------------------------------------------------------------------

# At 5 uA pin A takes 1.6 ns to cross the supply, and Y has settled within
# 2 mV by then. A faster charge leaves Y moving, and the charge still due
# through the A to Y capacitance is missed (50 uA reads 8 % to 14 % low).
proc capacitance_deck {header netlist vdd} {
    global point_load charge_current charge_start charge_edge charge_stop
    set load [expr {$point_load * 1e-12}]
    set on   [expr {$charge_start + $charge_edge}]
    return [join [list \
        "* fuv_inv_2 pin A charged and discharged by a constant current" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "Vdd    VDD   0 $vdd" \
        "Vss    VSS   0 0" \
        "Irise  0     arise pwl(0 0 $charge_start 0 $on $charge_current)" \
        "Ifall  afall 0     pwl(0 0 $charge_start 0 $on $charge_current)" \
        "Xrise  yrise arise VDD VSS fuv_inv_2" \
        "Xfall  yfall afall VDD VSS fuv_inv_2" \
        "Crise  yrise 0 $load" \
        "Cfall  yfall 0 $load" \
        ".ic v(arise)=0 v(afall)=$vdd" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 1p $charge_stop 0 1p" \
        "meas tran rise_time when v(arise)=$vdd rise=1" \
        "meas tran fall_time when v(afall)=0 fall=1" \
        "echo \"rise_time = \$&rise_time\"" \
        "echo \"fall_time = \$&fall_time\"" \
        ".endc" \
        ".end" ""] \n]
}

# Capacitance in F, charge over swing, the charge counted from the middle
# of the current's 1 ps step.
proc capacitance {header netlist} {
    global charge_current charge_start charge_edge
    need $netlist
    set vdd [supply $header]
    set figures [simulate capacitance.sp [capacitance_deck $header $netlist $vdd] \
                     {rise_time fall_time}]
    set result [dict create]
    foreach edge {rise fall} {
        set time [expr {[dict get $figures ${edge}_time] - $charge_start - $charge_edge / 2}]
        dict set result $edge [expr {$charge_current * $time / $vdd}]
    }
    return $result
}

proc capacitance_figure {edge} {
    global header extracted
    return [dict get [once capacitance $header $extracted] $edge]
}

# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

# Three periods of a 0.0966 ns slew train into 23.4 fF on the extracted
# netlist, with 1 ps steps, measured on the last period. The run came
# within 0.5 % of the Liberty on every figure, and halving the step moved
# them by 0.25 % at most. The limit is 2 %. At this point rise_power is
# 2.962 fJ and fall_power 3.209 fJ, 8 % apart, so a swap of rise and fall
# fails, as does a factor of 2.
test energy_cycle {
    agree "energy per cycle" J [energy cycle] \
        [expr {[liberty_figure rise_power] + [liberty_figure fall_power]}] $energy_limit
} ok
test energy_y_rise {
    agree "Y rise energy" J [energy rise] [liberty_figure rise_power] $energy_limit
} ok
test energy_y_fall {
    agree "Y fall energy" J [energy fall] [liberty_figure fall_power] $energy_limit
} ok

# failure cases
test energy_cycle_doubled {
    rejected "energy per cycle" J [energy cycle] \
        [expr {2 * ([liberty_figure rise_power] + [liberty_figure fall_power])}] $energy_limit
} caught
test energy_edges_doubled {
    list [rejected "Y rise energy" J [energy rise] \
              [expr {2 * [liberty_figure rise_power]}] $energy_limit] \
        [rejected "Y fall energy" J [energy fall] \
             [expr {2 * [liberty_figure fall_power]}] $energy_limit]
} {caught caught}
test energy_edges_swapped {
    list [rejected "Y rise energy" J [energy rise] [liberty_figure fall_power] $energy_limit] \
        [rejected "Y fall energy" J [energy fall] [liberty_figure rise_power] $energy_limit]
} {caught caught}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# An .op of the schematic read 74.4 pW with A low and 157.7 pW with A high,
# 0.8 % below and 0.4 % above the Liberty. The limit is 3 %. The two states
# are 2.1 times apart, so a swap fails.
test leakage_a_low {
    agree "leakage with !A" W [leakage_figure leakage_low] \
        [liberty_figure leakage_low] $leakage_limit
} ok
test leakage_a_high {
    agree "leakage with A" W [leakage_figure leakage_high] \
        [liberty_figure leakage_high] $leakage_limit
} ok

# failure cases
test leakage_doubled {
    list [rejected "leakage with !A" W [leakage_figure leakage_low] \
              [expr {2 * [liberty_figure leakage_low]}] $leakage_limit] \
        [rejected "leakage with A" W [leakage_figure leakage_high] \
             [expr {2 * [liberty_figure leakage_high]}] $leakage_limit]
} {caught caught}
test leakage_swapped {
    list [rejected "leakage with !A" W [leakage_figure leakage_low] \
              [liberty_figure leakage_high] $leakage_limit] \
        [rejected "leakage with A" W [leakage_figure leakage_high] \
             [liberty_figure leakage_low] $leakage_limit]
} {caught caught}

# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

# A constant 5 uA into and out of pin A of the extracted netlist, Y loaded
# with 23.4 fF, read 0.03 % and 0.06 % below the Liberty. The limit is 1 %.
# rise_capacitance and fall_capacitance differ by less than 0.01 %, so a
# swap of the two cannot be caught here.
test capacitance_rise {
    agree "rise capacitance" F [capacitance_figure rise] \
        [liberty_figure capacitance_rise] $capacitance_limit
} ok
test capacitance_fall {
    agree "fall capacitance" F [capacitance_figure fall] \
        [liberty_figure capacitance_fall] $capacitance_limit
} ok

# failure case
test capacitance_doubled {
    list [rejected "rise capacitance" F [capacitance_figure rise] \
              [expr {2 * [liberty_figure capacitance_rise]}] $capacitance_limit] \
        [rejected "fall capacitance" F [capacitance_figure fall] \
             [expr {2 * [liberty_figure capacitance_fall]}] $capacitance_limit]
} {caught caught}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test missing_liberty {
    catch {stated [file join $root build lib fuvote_none.lib]} message
    set message
} "missing build file [file join $root build lib fuvote_none.lib]"
test missing_netlist {
    catch {train $header [file join $root build extracted fuv_none.spice]} message
    set message
} "missing build file [file join $root build extracted fuv_none.spice]"
test missing_header {
    catch {leakage [file join $root build char xx header.spice] $schematic} message
    set message
} "missing build file [file join $root build char xx header.spice]"
test ngspice_failure {
    set saved $keep_scratch
    set status [catch {simulate broken.sp "* no cell\nX1 Y A VDD VSS fuv_none\n.end\n" \
                           {low_vdd}} message]
    set keep_scratch $saved
    list $status [string match "ngspice: broken.sp*" $message]
} {1 1}
test unparsed_value {
    catch {agree "Y rise energy" J 2.9e-15.1 [liberty_figure rise_power] $energy_limit} message
    set message
} {Y rise energy: simulated value '2.9e-15.1' is not a number}
