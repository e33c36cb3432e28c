# ============================================================================
# char.tcl    fuvote Liberty characteriser for one corner
# ============================================================================

set char_folder [file dirname [file normalize [info script]]]
set root [file dirname $char_folder]
source [file join $root tools card.tcl]
source [file join $root tools toml.tcl]
source [file join $root tools ngspice.tcl]
source [file join $root tools liberty.tcl]
source [file join $root tech template.tcl]
source [file join $char_folder grid.tcl]
source [file join $char_folder arcs.tcl]
source [file join $char_folder decks.tcl]
source [file join $char_folder pool.tcl]
source [file join $char_folder flipflop.tcl]
source [file join $char_folder domino.tcl]
source [file join $char_folder library.tcl]

namespace eval char {
    variable fields 15
    # a finite number as ngspice prints it
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc char::read_text {path what} {
    if {![file readable $path]} {
        error "char: no readable $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The model header that signoff writes for a corner. Its temperature and
# supply must be the corner's own.
proc char::check_header {path corner} {
    set text [read_text $path "model header"]
    set temp ""
    set vdd ""
    foreach line [split $text \n] {
        regexp -nocase {^\s*\.temp\s+([-+0-9.eE]+)\s*$} $line -> temp
        regexp -nocase {^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $line -> vdd
    }
    if {![regexp -nocase -line {^\s*\.lib\s} $text]} {
        error "char: model header $path has no .lib line"
    }
    foreach {name value key} [list .temp $temp temp ".param vdd" $vdd vdd] {
        if {$value eq ""} {
            error "char: model header $path has no $name"
        }
        if {abs($value - [dict get $corner $key]) > 1e-9} {
            error "char: model header $path has $name $value, corner\
                   [dict get $corner name] has $key [dict get $corner $key]"
        }
    }
}

# Port order of the cell's subcircuit in the extracted netlist.
proc char::ports {path cell} {
    set text [read_text $path netlist]
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name ports]
            && [string equal -nocase $name $cell]} {
            set names {}
            foreach token $ports {
                if {![string match *=* $token]} {
                    lappend names $token
                }
            }
            set ports $names
            if {[llength $ports] == 0} {
                error "char: $path: subcircuit $cell has no ports"
            }
            return $ports
        }
    }
    error "char: $path holds no subcircuit $cell"
}

proc char::same_pins {card ports path} {
    set pins [lsort [string toupper [dict keys [dict get $card pins]]]]
    set nodes [lsort [string toupper $ports]]
    if {$pins ne $nodes} {
        error "char: card pins ([join $pins { }]) differ from the ports of $path ([join $nodes { }])"
    }
}

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc char::jobs {cell card corner header netlist ports run} {
    variable slews
    variable loads
    set vdd [dict get $corner vdd]
    set common [dict create cell $cell corner [dict get $corner name] \
                    header [file normalize $header] netlist [file normalize $netlist] \
                    ports $ports vdd $vdd \
                    powers [card::pins $card power] grounds [card::pins $card ground]]
    if {[card::is_sequential $card]} {
        return [flipflop::jobs $cell $card $common $run]
    }
    if {[card::is_domino $card]} {
        return [domino::jobs $cell $card $common $run]
    }
    set inputs [card::pins $card input]
    set jobs {}

    set folder [file join $run $cell leakage]
    file mkdir $folder
    set job [dict merge $common [dict create inputs $inputs \
                                     vectors [card::vectors $inputs]]]
    write_deck $folder leakage.sp [decks::leakage $job]
    lappend jobs [dict merge $job [dict create folder $folder deck leakage.sp kind leakage]]

    dict for {output expression} [dict get $card functions] {
        foreach arc [arcs::combinational $inputs $output $expression] {
            set pin [dict get $arc pin]
            set index 0
            foreach side [dict get $arc states] {
                foreach edge {rise fall} {
                    set output_edge [arcs::output_edge [dict get $arc sense] $edge]
                    set folder [file join $run $cell ${pin}_${output}_${edge}_$index]
                    file mkdir $folder
                    set job [dict merge $common [dict create \
                        pin $pin output $output sense [dict get $arc sense] \
                        input_edge $edge output_edge $output_edge side $side \
                        slews [seconds $slews 1e-9] loads [seconds $loads 1e-12]]]
                    write_deck $folder arc.sp [decks::arc $job]
                    lappend jobs [dict merge $job [dict create folder $folder deck arc.sp kind arc]]
                }
                incr index
            }
        }
    }
    return $jobs
}

proc char::seconds {values scale} {
    set result {}
    foreach value $values {
        lappend result [format %.6g [expr {$value * $scale}]]
    }
    return $result
}

proc char::write_deck {folder name text} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Fields of the lines that start with key, each checked to be a number.
proc char::numbered_lines {output key count job} {
    set rows {}
    foreach line [split $output \n] {
        if {[string match "$key *" [string trimleft $line]]} {
            set values [lrange [string trim $line] 1 end]
            if {[llength $values] != $count} {
                error "char: [dict get $job folder]: unparsed line '[string trim $line]'"
            }
            foreach value $values {
                if {![regexp $char::number $value]} {
                    error "char: [dict get $job folder]: unparsed line '[string trim $line]'"
                }
            }
            lappend rows $values
        }
    }
    return $rows
}

# Grids of one arc deck: delay and transition in ns, internal energy in
# pJ and input capacitance in pF, each a list of rows over slew and load.
proc char::arc_grids {output job} {
    variable slews
    variable loads
    variable fields
    set vdd [dict get $job vdd]
    set start $decks::start
    set points [numbered_lines $output point $fields $job]
    set expected [expr {[llength $slews] * [llength $loads]}]
    if {[llength $points] != $expected} {
        error "char: [dict get $job folder]: [llength $points] points, not $expected"
    }

    set target [expr {[dict get $job output_edge] eq "rise" ? $vdd : 0.0}]
    set grids [dict create delay {} transition {} energy {} capacitance {}]
    set n 0
    foreach slew $slews {
        set rows [dict create delay {} transition {} energy {} capacitance {}]
        foreach load $loads {
            lassign [lindex $points $n] point_slew point_load delay transition \
                qvdd qvss qin i0vdd i0vss i0in i1vdd i1vss i1in vend tstop
            incr n
            if {abs($point_slew - $slew * 1e-9) > 1e-6 * $slew * 1e-9
                || abs($point_load - $load * 1e-12) > 1e-6 * $load * 1e-12} {
                error "char: [dict get $job folder]: point $n is not slew $slew ns, load $load pF"
            }
            if {abs($vend - $target) > $decks::settled * $vdd} {
                error "char: [dict get $job folder]: output ends at $vend V, not\
                       settled, at slew $slew ns and load $load pF"
            }
            if {$delay <= 0 || $transition <= 0} {
                error "char: [dict get $job folder]: delay $delay or transition\
                       $transition is not positive at slew $slew ns and load $load pF"
            }
            set after [expr {$tstop - $start}]
            set supplied [expr {$vdd * (-$qvdd + $qvss) / 2.0}]
            set leakage  [expr {$vdd * ((-$i0vdd + $i0vss) / 2.0 * $start
                                        + (-$i1vdd + $i1vss) / 2.0 * $after)}]
            set energy [expr {$supplied - $leakage - 0.5 * $load * 1e-12 * $vdd * $vdd}]
            set charge [expr {$qin - ($i0in * $start + $i1in * $after)}]
            if {[dict get $job input_edge] eq "rise"} {
                set charge [expr {-$charge}]
            }
            dict lappend rows delay       [expr {$delay * 1e9}]
            dict lappend rows transition  [expr {$transition * 1e9}]
            dict lappend rows energy      [expr {$energy * 1e12}]
            dict lappend rows capacitance [expr {$charge / $vdd * 1e12}]
        }
        dict for {key row} $rows {
            dict lappend grids $key $row
        }
    }
    return $grids
}

# Leakage power in pW of each input vector, keyed by its bits.
proc char::leakage_states {output job vectors} {
    set states [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*state\s+([01]+|-)\s+(\S+)\s*$} $line -> bits power]} {
            if {![regexp $char::number $power]} {
                error "char: [dict get $job folder]: unparsed line '$line'"
            }
            dict set states $bits [expr {$power * 1e12}]
        }
    }
    if {[dict size $states] != [llength $vectors]} {
        error "char: [dict get $job folder]: [dict size $states] leakage states,\
               not [llength $vectors]"
    }
    return $states
}

# Largest value at the stated point, and least and largest over the grid,
# of the input capacitance of one pin and edge over its side states. A
# grid of one column holds slews alone.
proc char::capacitance {grids} {
    variable point
    lassign $point i j
    set at {}
    set all {}
    foreach grid $grids {
        lappend at [lindex $grid $i [expr {min($j, [llength [lindex $grid 0]] - 1)}]]
        foreach row $grid {
            lappend all {*}$row
        }
    }
    set all [lsort -real $all]
    return [list [lindex [lsort -real $at] end] [lindex $all 0] [lindex $all end]]
}

# Gather one cell's figures from its finished jobs.
proc char::cell_figures {cell card jobs outputs} {
    if {[card::is_sequential $card]} {
        return [flipflop::figures $cell $card $jobs $outputs]
    }
    if {[card::is_domino $card]} {
        return [domino::figures $cell $card $jobs $outputs]
    }
    set inputs [card::pins $card input]
    set figures [dict create name $cell card $card inputs $inputs \
                     area [cell_area $card]]
    set arc_grids [dict create]
    set capacitances [dict create]
    foreach job $jobs {
        if {[dict get $job cell] ne $cell} {
            continue
        }
        set output [dict get $outputs [dict get $job folder]]
        if {[dict get $job kind] eq "leakage"} {
            dict set figures leakage \
                [leakage_states $output $job [card::vectors $inputs]]
            continue
        }
        set grids [arc_grids $output $job]
        set key [list [dict get $job output] [dict get $job pin] [dict get $job sense] \
                     [dict get $job output_edge]]
        dict lappend arc_grids $key $grids
        dict lappend capacitances [list [dict get $job pin] [dict get $job input_edge]] \
            [dict get $grids capacitance]
    }
    if {![dict exists $figures leakage]} {
        error "char: $cell has no leakage run"
    }

    dict set figures timing [slowest_timing $arc_grids]
    dict set figures pins [pin_capacitances $cell $inputs $capacitances arc]
    return $figures
}

# Area in um2 of a card's sites on the template row.
proc char::cell_area {card} {
    return [expr {[dict get $card sites] * $template::site_width * $template::height}]
}

# Slowest side state of every arc and edge, from their grids.
proc char::slowest_timing {arc_grids} {
    set timing [dict create]
    dict for {key list} $arc_grids {
        dict set timing $key [arcs::slowest $list]
    }
    return $timing
}

# Capacitance figures of every input and edge, from the grids of the
# decks that moved it. source names those decks in the error.
proc char::pin_capacitances {cell inputs capacitances source} {
    set pins [dict create]
    foreach pin $inputs {
        foreach edge {rise fall} {
            set key [list $pin $edge]
            if {![dict exists $capacitances $key]} {
                error "char: input $pin of $cell has no $source, so no $edge capacitance"
            }
            dict set pins $pin $edge [capacitance [dict get $capacitances $key]]
        }
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc char::usage {} {
    return "usage: tclsh char/char.tcl -corner NAME -header PATH -limits PATH\
            -out PATH -run FOLDER ?-jobs N? ?-netlist PATTERN? ?-card PATTERN? CELL..."
}

proc char::main {arguments} {
    global root
    set options [dict create -jobs "" \
                     -netlist [file join $root build extracted {{cell}.spice}] \
                     -card [file join $root cells {{cell}} {{cell}.card.tcl}]]
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {$word ni {-corner -header -limits -out -run -jobs -netlist -card}
                || [llength $arguments] == 0} {
                error [usage]
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend cells $word
        }
    }
    foreach key {-corner -header -limits -out -run} {
        if {![dict exists $options $key]} {
            error [usage]
        }
    }
    if {[llength $cells] == 0} {
        error [usage]
    }

    set corners [toml::corners [toml::read [dict get $options -limits]]]
    set name [dict get $options -corner]
    if {![dict exists $corners $name]} {
        error "char: no corner $name in [dict get $options -limits]"
    }
    set corner [dict get $corners $name]
    check_header [dict get $options -header] $corner

    set run [dict get $options -run]
    file delete -force $run
    set jobs {}
    set cards [dict create]
    foreach cell $cells {
        set card [card::read [string map [list "{cell}" $cell] [dict get $options -card]]]
        if {[dict get $card name] ne $cell} {
            error "char: card of $cell names cell [dict get $card name]"
        }
        set netlist [string map [list "{cell}" $cell] [dict get $options -netlist]]
        set ports [ports $netlist $cell]
        same_pins $card $ports $netlist
        dict set cards $cell $card
        lappend jobs {*}[jobs $cell $card $corner [dict get $options -header] \
                             $netlist $ports $run]
    }

    set workers [pool::workers [dict get $options -jobs]]
    set begin [clock milliseconds]
    set outputs [pool::run [first_chains $jobs] $workers]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set jobs $pool::ran

    set library {}
    foreach cell $cells {
        lappend library [cell_figures $cell [dict get $cards $cell] $jobs $outputs]
    }
    set text [library::text $corner $library [file tail [dict get $options -out]]]
    file mkdir [file dirname [dict get $options -out]]
    set handle [open [dict get $options -out] w]
    puts -nonewline $handle $text
    close $handle
    foreach note $flipflop::notes {
        puts "char: note: $note"
    }
    foreach line [summary $jobs $outputs [pool::seconds]] {
        puts "char: $name: $line"
    }
    puts [format "char: %s: %d decks, %d workers, %.1f s" \
              $name [llength $jobs] $workers $seconds]
}

# Jobs with a follow-up go first, so that their chains of decks run
# beside the others rather than after them.
proc char::first_chains {jobs} {
    set first {}
    set rest {}
    foreach job $jobs {
        if {[dict exists $job then]} {
            lappend first $job
        } else {
            lappend rest $job
        }
    }
    return [concat $first $rest]
}

# One line for each kind of deck: decks, core seconds and, for the
# bisections, trials and reruns over the whole bracket.
proc char::summary {jobs outputs seconds} {
    set kinds [dict create]
    set time [dict create]
    set counts [dict create trials 0 extended 0 reruns 0 domino_trials 0]
    foreach job $jobs {
        set kind [dict get $job kind]
        set folder [dict get $job folder]
        if {![dict exists $kinds $kind]} {
            dict set time $kind 0.0
        }
        dict incr kinds $kind
        dict set time $kind [expr {[dict get $time $kind] + [dict get $seconds $folder]}]
        if {$kind eq "check"} {
            set trials [numbered_lines [dict get $outputs $folder] trial \
                            [expr {2 + [llength $flipflop::trial_fields]}] $job]
            dict incr counts trials [llength $trials]
            foreach trial $trials {
                if {[lindex $trial end] > [dict get $job settle] * 1.001} {
                    dict incr counts extended
                }
            }
            if {[dict get $job whole] && [llength [dict get $job values]] > 0} {
                dict incr counts reruns
            }
        }
        if {$kind eq "domino_check"} {
            dict incr counts domino_trials \
                [llength [numbered_lines [dict get $outputs $folder] trial 7 $job]]
        }
    }
    set lines {}
    foreach kind [lsort [dict keys $kinds]] {
        set line [format "%-10s %4d decks %8.1f core-s" $kind [dict get $kinds $kind] \
                      [dict get $time $kind]]
        if {$kind eq "check"} {
            append line [format ", %d trials, %d run longer, %d reruns" \
                             [dict get $counts trials] [dict get $counts extended] \
                             [dict get $counts reruns]]
        }
        if {$kind eq "domino_check"} {
            append line [format ", %d trials" [dict get $counts domino_trials]]
        }
        lappend lines $line
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
