# ============================================================================
# spacing.tcl    storage node spacing of the triple and the routed block
# ============================================================================
#
# Run by signoff as: tclsh benches/spacing.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spacing.tcl]

namespace eval spacing_bench {
    variable root    $root
    variable triple  block/triple/triple.mag
    variable block   build/block/tmr8.def
}

proc spacing_bench::cell_path {master} {
    variable root
    return [file join $root cells $master $master.mag]
}

# Node rects of every storage master, checked against the netlist.
proc spacing_bench::cells {folder netlist} {
    set masters [dict keys $spacing::nodes]
    set exts [spacing::extract [file join $folder magic] [lmap master $masters {cell_path $master}]]
    set text [text::load $netlist "spacing: cannot read netlist"]
    set cells [dict create]
    foreach master $masters {
        set nodes [dict get $spacing::nodes $master]
        spacing::check_drivers $text $master [dict get $exts $master] $nodes
        dict set cells $master [spacing::node_rects $master [cell_path $master] \
                                    [dict get $exts $master] $nodes]
    }
    return $cells
}

# Prints one layout's pairs below the rule and its least pair of each
# kind, then its figures under prefix.
proc spacing_bench::report {label prefix pairs} {
    set summary [spacing::summary $pairs]
    set violations [dict get $summary violations]
    puts [format "spacing: %s: %d pairs, %d below %.1f um" $label \
              [dict get $summary pairs] [llength $violations] $spacing::rule_um]
    foreach pair $violations {
        puts "spacing: $label: below the rule: [spacing::describe $pair]"
    }
    dict for {kind pair} [dict get $summary least] {
        puts "spacing: $label: least $kind: [spacing::describe $pair]"
    }
    puts "${prefix}violations = [llength $violations]"
    puts "${prefix}pairs = [dict get $summary pairs]"
    dict for {kind pair} [dict get $summary least] {
        puts [format "%sleast_%s_um = %.3f" $prefix $kind [lindex $pair end]]
    }
}

proc spacing_bench::main {arguments} {
    global env
    variable root
    variable triple
    variable block
    if {[llength $arguments] != 0} {
        error "spacing: usage: tclsh benches/spacing.tcl"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "spacing: $name is not set; run this bench from signoff"
        }
    }
    set cells [cells $env(SIGNOFF_DIR) $env(SIGNOFF_NETLIST)]

    set placements [spacing::mag_placements [file join $root $triple]]
    report triple "" [spacing::pairs $placements $cells]

    set sizes [dict create]
    foreach master [dict keys $spacing::nodes] {
        dict set sizes $master [spacing::size [cell_path $master]]
    }
    set placements [spacing::def_placements [file join $root $block] $sizes]
    report block block_ [spacing::pairs $placements $cells]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spacing_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
