# ============================================================================
# grid.tcl    Liberty table axes and the datasheet point
# ============================================================================

namespace eval char {
    # input slew (ns, 20 % to 80 %) and load (pF)
    variable slews {0.01 0.0966 0.174 0.3294 0.6408 0.95 1.3}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # grid point of the datasheets, the capacitance figure and the Verilog delays
    variable point {1 1}

    # units per ns and per pF
    variable time_units        {s 1e-9 ns 1 ps 1e3}
    variable capacitance_units {F 1e-12 pF 1 fF 1e3}
}

# Slew and load at the datasheet point, in ns and pF unless other units
# are named. Converted values are rounded to 12 digits, so that 0.0966 ns
# reads 96.6 ps and not 96.60000000000001 ps.
proc char::datasheet_point {{time_unit ns} {capacitance_unit pF}} {
    variable slews
    variable loads
    variable point
    variable time_units
    variable capacitance_units
    if {![dict exists $time_units $time_unit]} {
        error "char: no time unit $time_unit"
    }
    if {![dict exists $capacitance_units $capacitance_unit]} {
        error "char: no capacitance unit $capacitance_unit"
    }

    lassign $point slew_index load_index
    set slew [expr {[lindex $slews $slew_index] * [dict get $time_units $time_unit]}]
    set load [expr {[lindex $loads $load_index] * [dict get $capacitance_units $capacitance_unit]}]
    return [list [format %.12g $slew] [format %.12g $load]]
}
