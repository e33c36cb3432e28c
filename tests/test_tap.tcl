# ============================================================================
# test_tap.tcl    tap bench tie formula, rail current and inputs
# ============================================================================

source [file join $root benches tap.tcl]
source [file join $root tools toml.tcl]


proc ohm {area_um2 perimeter_um} {
    format %.2f [tap::tie_ohm [expr {round($area_um2 * 1e6)}] \
                     [expr {round($perimeter_um * 1e3)}]]
}

# ----------------------------------------------------------------------------
# Tie formula against hand calculation
# ----------------------------------------------------------------------------

# Kit default tie, 0.78 um square: 1 / (0.6084e-12 / 9.8e-10
# + 3.12e-6 / 9.8e-4) = 1 / (6.2082e-4 + 3.1837e-3) = 262.85 ohm, the R
# of the kit's ntap1 subcircuit.
test tie_kit_default {ohm 0.6084 3.12} 262.85

# fuv_tap p-tap, solid 0.96 by 2.70 um: area 2.592 um2, perimeter 7.32 um.
# 1 / (2.592e-12 / 9.8e-10 + 7.32e-6 / 9.8e-4)
# = 1 / (2.6449e-3 + 7.4694e-3) = 98.87 ohm.
test tie_ptap_hand {ohm 2.592 7.32} 98.87

# fuv_tap n-tap, solid 0.96 by 3.12 um: area 2.9952 um2, perimeter 8.16 um.
# 1 / (3.0563e-3 + 8.3265e-3) = 87.85 ohm.
test tie_ntap_hand {ohm 2.9952 8.16} 87.85

# fuv_fill p-tap, solid 0.48 by 2.70 um: area 1.296 um2, perimeter 6.36 um.
# 1 / (1.296e-12 / 9.8e-10 + 6.36e-6 / 9.8e-4)
# = 1 / (1.3224e-3 + 6.4898e-3) = 128.00 ohm.
test tie_fill_ptap_hand {ohm 1.296 6.36} 128.00

# fuv_fill n-tap, solid 0.48 by 3.12 um: area 1.4976 um2, perimeter 7.20 um.
# 1 / (1.5282e-3 + 7.3469e-3) = 112.67 ohm.
test tie_fill_ntap_hand {ohm 1.4976 7.20} 112.67

# Area and perimeter from the drawn layout, in nm2 and nm.
proc layout_tap {cell layers} {
    global root
    set mag [magfile::read [file join $root cells $cell $cell.mag]]
    magfile::area_perimeter [magfile::rects $mag $layers]
}

test tap_layout_ptap {layout_tap fuv_tap {psubdiff psubdiffcont}} {2592000 7320}
test tap_layout_ntap {layout_tap fuv_tap {nsubdiff nsubdiffcont}} {2995200 8160}
test fill_layout_ptap {layout_tap fuv_fill {psubdiff psubdiffcont}} {1296000 6360}
test fill_layout_ntap {layout_tap fuv_fill {nsubdiff nsubdiffcont}} {1497600 7200}
test fill_deck_instance {
    regexp -line -inline {^X1 .*} [tap::deck fuv_fill header.spice cells.spice 112.67 128.0]
} {{X1    VDD  VSS fuv_fill}}

# ----------------------------------------------------------------------------
# Union geometry
# ----------------------------------------------------------------------------

# Two 10 by 10 squares overlapping by 5 by 5: 175 area, 60 perimeter.
test union_overlap {magfile::area_perimeter {{0 0 10 10} {5 5 15 15}}} {175 60}
test union_overlap_reversed {magfile::area_perimeter {{5 5 15 15} {0 0 10 10}}} {175 60}
test union_abutted {magfile::area_perimeter {{0 0 10 10} {10 0 20 10}}} {200 60}
test union_empty {magfile::area_perimeter {}} {0 0}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test tie_no_diffusion {catch {tap::tie_ohm 0 0} message; set message} \
    {tap: no tap diffusion}
test tie_negative_area {catch {tap::tie_ohm -5 100}} 1
test bench_outside_signoff {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set status [catch {tap::main fuv_tap} message]
    array set env $saved
    list $status [string match "tap: SIGNOFF_DIR is not set*" $message]
} {1 1}
test bench_no_cell {catch {tap::main {}} message; set message} \
    {tap: give one cell, as in: tclsh benches/tap.tcl fuv_tap}
test bench_two_cells {catch {tap::main {fuv_tap fuv_fill}}} 1
test bench_unknown_cell {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $scratch SIGNOFF_HEADER none SIGNOFF_NETLIST none]
    set status [catch {tap::main nokit_cell} message]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
    list $status [string match "cannot read *nokit_cell.mag*" $message]
} {1 1}
test figures_missing_name {
    catch {ngspice::require [dict create ntap_ohm 1] {ntap_ohm ptap_ohm} tap.sp} message
    set message
} {ngspice: tap.sp printed no ptap_ohm}
test figures_garbled_value {
    dict keys [ngspice::figures "rail_current_nA = 1.2.3\nntap_ohm = 87.85"]
} {ntap_ohm}
test ngspice_missing_deck {
    set folder [file join $scratch missing]
    file mkdir $folder
    catch {ngspice::run $folder none.sp} message
    string match "ngspice: none.sp failed*" $message
} 1

# ----------------------------------------------------------------------------
# Rail current on stand-ins at tt
# ----------------------------------------------------------------------------

set header [file join $root build char tt header.spice]
set leaks  [file join $root tests cases tap_leak.spice]

proc supply {path} {
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} [read_file [need $path]] \
              -> vdd]} {
        error "no .param vdd in $path"
    }
    return $vdd
}

# Bench deck on one stand-in of tests/cases/tap_leak.spice, with the
# fuv_tap ties, in a run folder of its own.
proc rail_run {cell} {
    global scratch header leaks
    set folder [file join $scratch $cell]
    file mkdir $folder
    set handle [open [file join $folder tap.sp] w]
    puts -nonewline $handle [tap::deck $cell [need $header] $leaks 87.85 98.87]
    close $handle
    set figures [ngspice::figures [ngspice::run $folder tap.sp]]
    ngspice::require $figures {rail_current_nA ntap_ohm ptap_ohm} tap.sp
    return $figures
}

proc rail_current {cell} {
    dict get [once rail_run $cell] rail_current_nA
}

proc rail_limit {} {
    global root
    foreach spec [dict get [toml::read [file join $root signoff fuvote.toml]] spec] {
        if {[dict get $spec name] eq "tap_rail_current"} {
            return [dict get $spec max]
        }
    }
    error "no tap_rail_current spec"
}

proc agree {figure hand limit} {
    set apart [expr {abs($figure - $hand) / $hand}]
    if {$apart > $limit} {
        error [format "rail current %.5g nA, hand %.5g nA, %.1f %% apart, limit %g %%" \
                   $figure $hand [expr {100 * $apart}] [expr {100 * $limit}]]
    }
    return ok
}

# The hand values below hold at this supply.
test leak_supply {supply $header} 1.2

# 1.2 V / 12 Mohm = 100 nA.
test leak_known {agree [rail_current leak_known] 100.0 0.05} ok

# 1.2 V / 1.14 Gohm = 1.0526 nA, over the 1 nA of tap_rail_current.
test leak_past_limit {
    set figure [rail_current leak_past_limit]
    list [expr {$figure > [rail_limit]}] [agree $figure 1.0526 0.05]
} {1 ok}
