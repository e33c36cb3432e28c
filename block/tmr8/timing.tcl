# ============================================================================
# timing.tcl    tmr8 least clock period and leakage in OpenSTA
# ============================================================================
#
# Run from the project's root as:
#   sta -no_init -exit block/tmr8/timing.tcl
# with FUVOTE_DESIGN (tmr8 or tmr8_kit), FUVOTE_NETLIST (the routed
# Verilog), FUVOTE_SPEF, FUVOTE_LIBERTY and FUVOTE_CORNER set.

namespace eval timing {
    variable period      10.0
    variable transition  0.10
}

# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

# Count of unconnected Q_N outputs in report_parasitic_annotation's text.
# Only the supplies and those outputs may lack parasitics.
proc timing::unconnected {text} {
    set lines [split [string trim $text] \n]
    if {![regexp {^Found (\d+) unannotated drivers\.$} [lindex $lines 0] -> count]} {
        error "timing: unparsed annotation report: [lindex $lines 0]"
    }
    set unconnected 0
    foreach line [lrange $lines 1 $count] {
        set name [string trim $line]
        if {[regexp {^\S+/Q_N$} $name]} {
            incr unconnected
        } elseif {$name ni {VDD VSS}} {
            error "timing: no parasitics for the net of $name"
        }
    }
    set last [lindex $lines [expr {$count + 1}]]
    if {$last ne "Found 0 partially unannotated drivers."} {
        error "timing: partly annotated nets: $last"
    }
    if {[llength $lines] != $count + 2} {
        error "timing: unparsed annotation report: [lindex $lines end]"
    }
    return $unconnected
}

# check_setup may name only the supply ports of the routed netlist, which
# have no delay and end no path, and only as ports without input or
# output delay or as unconstrained endpoints. Each warning lists as many
# names as it counts.
proc timing::setup_problems {text} {
    set allowed {
        {input ports missing set_input_delay}
        {output ports missing set_output_delay}
        {unconstrained endpoints}
    }
    set problems {}
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {$line eq ""} {
            continue
        }
        if {![regexp {^Warning: There (?:is|are) (\d+) ([a-z_ ]+)\.$} $line -> count kind]} {
            lappend problems $line
            continue
        }
        set names [lrange $lines $index [expr {$index + $count - 1}]]
        incr index $count
        if {[llength $names] != $count || [lsearch -not -regexp $names {^\S+$}] >= 0} {
            lappend problems "$line with [llength $names] names"
            continue
        }
        if {$kind ni $allowed || [llength [lsearch -all -inline -not -regexp $names {^(VDD|VSS)$}]]} {
            lappend problems "$line ([join $names {, }])"
        }
    }
    return $problems
}

# Largest total capacitance in report_net's text, pF.
proc timing::total_capacitance {text} {
    if {![regexp -line {^ Total capacitance: ([0-9.]+)(?:-([0-9.]+))?$} $text -> low high]} {
        error "timing: no total capacitance in the net report"
    }
    return [expr {$high eq "" ? $low : max($low, $high)}]
}

# Leakage of the Total line of report_power's text, W.
proc timing::leakage {text} {
    set number {[-+0-9.eE]+}
    if {![regexp -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)" \
              $text -> internal switching leakage total]
        || ![string is double -strict $leakage]} {
        error "timing: no Total line in the power report"
    }
    return $leakage
}

# The entry of least slack among {slack item} pairs.
proc timing::least {entries} {
    if {![llength $entries]} {
        error "timing: no path"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 0] < [lindex $worst 0]} {
            set worst $entry
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# OpenSTA steps
# ----------------------------------------------------------------------------

proc timing::captured {command} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$status} {
        error $message
    }
    return $text
}

# find_timing_paths gives the worst path of each path group, and the
# asynchronous group comes first, so the least slack is picked here.
proc timing::worst_path {args} {
    set entries [lmap path [find_timing_paths {*}$args] {
        list [get_property $path slack] $path
    }]
    return [lindex [least $entries] 1]
}

proc timing::last_point {path} {
    return [lindex [get_property $path points] end]
}

proc timing::run {} {
    global env
    variable period
    variable transition
    foreach name {FUVOTE_DESIGN FUVOTE_NETLIST FUVOTE_SPEF FUVOTE_LIBERTY FUVOTE_CORNER} {
        if {![info exists env($name)]} {
            error "timing: $name is not set"
        }
    }
    set design $env(FUVOTE_DESIGN)

    # design and parasitics
    puts "timing: design $design, corner $env(FUVOTE_CORNER)"
    read_liberty $env(FUVOTE_LIBERTY)
    read_verilog $env(FUVOTE_NETLIST)
    link_design $design
    read_spef $env(FUVOTE_SPEF)
    set unconnected [unconnected [captured {report_parasitic_annotation -report_unannotated}]]
    puts "timing: parasitics [file tail $env(FUVOTE_SPEF)],\
        [llength [get_nets *]] nets, $unconnected unconnected Q_N"

    # constraints
    create_clock -name CLK -period $period [get_ports CLK]
    set_propagated_clock [all_clocks]
    set_input_transition $transition [get_ports {CLK RESET_B}]
    set_input_delay 0.0 -clock CLK [get_ports {RESET_B D[*]}]
    set_output_delay 0.0 -clock CLK [get_ports {Q[*]}]

    # Each output drives the data input of the same bit of an equal
    # block, so it carries that input's pins and wire.
    foreach port [get_ports {Q[*]}] {
        set input [string map {Q D} [get_full_name $port]]
        set_load [total_capacitance [captured [list report_net -digits 6 $input]]] $port
    }
    set problems [setup_problems [captured {check_setup -verbose}]]
    if {[llength $problems]} {
        error "timing: check_setup: [join $problems {; }]"
    }

    # output side
    set outputs [get_ports {Q[*]}]
    set point [last_point [worst_path -path_delay max -to $outputs]]
    set output_max [get_property $point arrival]
    set output_pin [get_full_name [get_property $point pin]]
    set output_min [get_property [last_point [worst_path -path_delay min -to $outputs]] arrival]
    set slew 0.0
    foreach port $outputs {
        set slew [expr {max($slew, [get_property $port slew_max])}]
    }
    puts [format "timing: output %s %.3f ns after CLK, least %.3f ns, slew %.3f ns" \
              $output_pin $output_max $output_min $slew]
    report_checks -path_delay max -to $outputs -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3

    # The data inputs arrive when and as the outputs leave, as in a chain
    # of equal blocks, so the worst path into a flip-flop starts at a
    # flip-flop of the block before.
    set_input_delay -max $output_max -clock CLK [get_ports {D[*]}]
    set_input_delay -min $output_min -clock CLK [get_ports {D[*]}]
    set_input_transition $slew [get_ports {D[*]}]

    set path [worst_path -path_delay max]
    puts [format "timing: least period %.3f ns, to %s" \
              [expr {$period - [get_property $path slack]}] \
              [get_full_name [get_property $path endpoint]]]
    report_checks -path_delay max -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3 -group_path_count 1

    set path [worst_path -path_delay min]
    puts [format "timing: hold slack %.3f ns, at %s" [get_property $path slack] \
              [get_full_name [get_property $path endpoint]]]
    report_checks -path_delay min -digits 3

    # leakage
    set leakage [leakage [captured {report_power -digits 6}]]
    puts [format "timing: leakage %.2f nW" [expr {$leakage * 1e9}]]
    puts "timing: end"
}

if {[llength [info commands find_timing_paths]]} {
    if {[catch {timing::run} message]} {
        puts stderr $message
        exit 1
    }
}
