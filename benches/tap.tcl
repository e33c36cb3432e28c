# ============================================================================
# tap.tcl    tap and filler rail current and tie resistance bench
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools magfile.tcl]
source [file join $root tools ngspice.tcl]

namespace eval tap {
    # kit tie model of ntap1 and ptap1 (area and perimeter terms, ohm m2, ohm m)
    variable area_term       9.8e-10
    variable perimeter_term  9.8e-4
    variable test_current    1e-3
}

# Tie resistance of a tap region by the kit's ntap1 and ptap1 formula.
proc tap::tie_ohm {area_nm2 perimeter_nm} {
    variable area_term
    variable perimeter_term
    if {$area_nm2 <= 0 || $perimeter_nm <= 0} {
        error "tap: no tap diffusion"
    }
    set area      [expr {$area_nm2 * 1e-18}]
    set perimeter [expr {$perimeter_nm * 1e-9}]
    return [expr {1.0 / ($area / $area_term + $perimeter / $perimeter_term)}]
}

proc tap::deck {cell header netlist ntap_ohm ptap_ohm} {
    variable test_current
    return [join [list \
        "* $cell rail current and tie resistance" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "Vdd   VDD  0 {vdd}" \
        "Vss   VSS  0 0" \
        "X1    VDD  VSS $cell" \
        "Xntap well VDD ntap1 R=$ntap_ohm" \
        "Xptap body VSS ptap1 R=$ptap_ohm" \
        "Iwell 0 well 0" \
        "Ibody 0 body 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let rail = abs(i(vdd)) * 1e9" \
        "echo \"rail_current_nA = \$&rail\"" \
        "alter iwell dc = $test_current" \
        "alter ibody dc = $test_current" \
        "op" \
        "let ntap = (v(well) - v(vdd)) / $test_current" \
        "let ptap = (v(body) - v(vss)) / $test_current" \
        "echo \"ntap_ohm = \$&ntap\"" \
        "echo \"ptap_ohm = \$&ptap\"" \
        ".endc" \
        ".end" ""] \n]
}

proc tap::main {arguments} {
    global env root
    if {[llength $arguments] != 1} {
        error "tap: give one cell, as in: tclsh benches/tap.tcl fuv_tap"
    }
    set cell [lindex $arguments 0]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "tap: $name is not set; run this bench from signoff"
        }
    }
    set mag [magfile::read [file join $root cells $cell $cell.mag]]
    lassign [magfile::area_perimeter [magfile::rects $mag {nsubdiff nsubdiffcont}]] \
        narea nperimeter
    lassign [magfile::area_perimeter [magfile::rects $mag {psubdiff psubdiffcont}]] \
        parea pperimeter
    set ntap_ohm [tie_ohm $narea $nperimeter]
    set ptap_ohm [tie_ohm $parea $pperimeter]

    set folder $env(SIGNOFF_DIR)
    set handle [open [file join $folder tap.sp] w]
    puts -nonewline $handle [deck $cell $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                                 $ntap_ohm $ptap_ohm]
    close $handle
    set figures [ngspice::figures [ngspice::run $folder tap.sp]]
    ngspice::require $figures {rail_current_nA ntap_ohm ptap_ohm} tap.sp
    foreach name {rail_current_nA ntap_ohm ptap_ohm} {
        puts "$name = [format %.4g [dict get $figures $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tap::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
