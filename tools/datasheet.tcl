# ============================================================================
# datasheet.tcl    cell datasheet page from card, views and limits
# ============================================================================

source [file join [file dirname [file normalize [info script]]] card.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] toml.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char grid.tcl]

namespace eval datasheet {

    # Stated operating point for timing and energy
    variable slew_ps
    variable load_ff
    lassign [char::datasheet_point ps fF] slew_ps load_ff

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_folder [file join ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    variable kit_process {tt typ ss slow ff fast}

    variable usage "usage: tclsh tools/datasheet.tcl -card CARD -lef LEF\
        -lib CORNER=PATH ... \[-kit CORNER=PATH ...\] -limits LIMITS\
        -config CONFIG -out OUTPUT"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc datasheet::options {arguments} {
    variable usage
    set single {-card card -lef lef -limits limits -config config -out out}
    set options [dict create lib {} kit {}]
    if {[llength $arguments] % 2} {
        error "every option takes one value\n$usage"
    }
    foreach {option value} $arguments {
        if {[dict exists $single $option]} {
            set key [dict get $single $option]
            if {[dict exists $options $key]} {
                error "$option is given twice"
            }
            dict set options $key $value
        } elseif {$option in {-lib -kit}} {
            if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $value -> corner path]} {
                error "$option takes CORNER=PATH, not '$value'"
            }
            set key [string range $option 1 end]
            if {[dict exists $options $key $corner]} {
                error "$option $corner is given twice"
            }
            dict set options $key $corner $path
        } else {
            error "unknown option '$option'\n$usage"
        }
    }
    foreach {option key} $single {
        if {![dict exists $options $key]} {
            error "$option is required\n$usage"
        }
    }
    return $options
}

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

proc datasheet::lef_words {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "lef: no readable file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {#[^\n]*} $text {} text
    return [regexp -all -inline {\S+} $text]
}

# The statements between "KEYWORD NAME" and "END NAME".
proc datasheet::lef_block {path keyword name} {
    set words [lef_words $path]
    set first -1
    foreach index [lsearch -all -exact $words $keyword] {
        if {[lindex $words $index+1] eq $name} {
            set first [expr {$index + 2}]
            break
        }
    }
    if {$first < 0} {
        error "lef: $path: no $keyword $name"
    }
    for {set last $first} {$last < [llength $words] - 1} {incr last} {
        if {[lindex $words $last] eq "END" && [lindex $words $last+1] eq $name} {
            return [lrange $words $first $last-1]
        }
    }
    error "lef: $path: $keyword $name has no END $name"
}

proc datasheet::lef_size {path keyword name block} {
    set index [lsearch -exact $block SIZE]
    if {$index < 0} {
        error "lef: $path: $keyword $name has no SIZE"
    }
    lassign [lrange $block $index+1 $index+4] width by height end
    if {![string is double -strict $width] || $by ne "BY"
        || ![string is double -strict $height] || $end ne ";"
        || $width <= 0 || $height <= 0} {
        error "lef: $path: SIZE of $name is '[join [lrange $block $index+1 $index+4]]',\
            not 'WIDTH BY HEIGHT ;'"
    }
    return [list $width $height]
}

proc datasheet::macro {path name} {
    set block [lef_block $path MACRO $name]
    lassign [lef_size $path MACRO $name $block] width height
    set index [lsearch -exact $block SITE]
    if {$index < 0 || [lindex $block $index+2] ne ";"} {
        error "lef: $path: MACRO $name names no SITE"
    }
    return [dict create width $width height $height site [lindex $block $index+1]]
}

# The site is looked up in the LEF files of the configuration that hold
# no {cell}, so the tool follows the configuration instead of a fixed path.
proc datasheet::site {config name} {
    variable root
    if {![dict exists $config library lef]} {
        error "configuration has no library.lef list"
    }
    set searched {}
    foreach entry [dict get $config library lef] {
        if {[string match "*\{cell\}*" $entry]} {
            continue
        }
        lappend searched $entry
        set path [file join $root $entry]
        if {[catch {lef_block $path SITE $name} block]} {
            if {[string match "lef: * no SITE *" $block]} {
                continue
            }
            error $block
        }
        lassign [lef_size $path SITE $name $block] width height
        return [dict create width $width height $height file [file tail $path]]
    }
    error "no SITE $name in the configuration's LEF files ([join $searched {, }])"
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# The kit has no precharged cells, so the peers of a domino card are the
# library's own cells and are read from its -lib files.
proc datasheet::own_peers {card} {
    if {[card::is_domino $card]} {
        return [dict get $card peers]
    }
    return {}
}

proc datasheet::kit_peers {card} {
    if {[card::is_domino $card]} {
        return {}
    }
    return [dict get $card peers]
}

proc datasheet::kit_path {corner} {
    variable kit_folder
    variable kit_process
    set name [dict get $corner name]
    set process [dict get $corner process]
    if {![dict exists $kit_process $process]} {
        error "no kit Liberty is known for corner $name, give -kit $name=PATH"
    }
    set voltage [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temperature [string map {- m} [dict get $corner temp]]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set file "sg13g2_stdcell_[dict get $kit_process $process]_${voltage}V_${temperature}C.lib"
    return [file join $pdk $kit_folder $file]
}

proc datasheet::library {path cells corner} {
    foreach field {vdd temp} {
        if {![dict exists $corner $field] || ![string is double -strict [dict get $corner $field]]} {
            error "corner [dict get $corner name] of the limits has no number $field"
        }
    }
    set library [liberty::read $path $cells]
    set nominal [liberty::nominal $library]
    set file [file tail $path]
    foreach {key unit field} {voltage V vdd temperature C temp} {
        set stated [dict get $corner $field]
        set found [dict get $nominal $key]
        if {![string is double -strict $found] || abs($found - $stated) > 1e-6} {
            error "$file: nom_$key is $found, corner [dict get $corner name]\
                is at $stated $unit"
        }
    }
    return $library
}

proc datasheet::gather {options} {
    set sources [dict create options $options]

    set card [card::read [dict get $options card]]
    dict set sources card $card
    set name [dict get $card name]

    set limits [toml::read [dict get $options limits]]
    set config [toml::read [dict get $options config]]
    dict set sources limits $limits
    dict set sources config $config
    set corners [toml::corners $limits]
    dict set sources corners $corners

    foreach corner [dict keys [dict get $options lib]] {
        if {![dict exists $corners $corner]} {
            error "-lib $corner: the limits name no corner $corner"
        }
    }
    foreach corner [dict keys [dict get $options kit]] {
        if {![dict exists $corners $corner]} {
            error "-kit $corner: the limits name no corner $corner"
        }
    }
    set kit_cells [kit_peers $card]
    foreach cells [dict values [dict get $card composites]] {
        foreach cell $cells {
            if {$cell ni $kit_cells} {
                lappend kit_cells $cell
            }
        }
    }
    dict for {corner values} $corners {
        if {![dict exists $options lib $corner]} {
            error "no -lib $corner=PATH for corner $corner of the limits"
        }
        set path [dict get $options lib $corner]
        set own [library $path [list $name {*}[own_peers $card]] $values]
        check_peer_pins $card $own [own_peers $card]
        dict set sources lib $corner $own

        if {[llength $kit_cells]} {
            if {[dict exists $options kit $corner]} {
                set path [dict get $options kit $corner]
            } else {
                set path [kit_path $values]
            }
            set kit [library $path $kit_cells $values]
            check_peer_pins $card $kit [kit_peers $card]
            dict set sources kit $corner $kit
        } elseif {[dict exists $options kit $corner]} {
            # A kit file that is named must exist, even with no peer to read.
            set path [dict get $options kit $corner]
            if {![file isfile $path] || ![file readable $path]} {
                error "liberty: no readable file $path"
            }
        }
    }

    set benches [benches $limits $config]
    set files [list [dict get $options limits] [dict get $options config]]
    dict for {composite cells} [dict get $card composites] {
        set bench [holding $benches [list $name {*}$cells]]
        if {$bench eq ""} {
            error "the card compares $name with $composite, but [file_list $files]\
                name no bench that holds [series [list $name {*}$cells]]"
        }
        dict set sources compare_bench $composite $bench
    }

    set macro [macro [dict get $options lef] $name]
    dict set sources macro $macro
    dict set sources site [site $config [dict get $macro site]]
    return $sources
}

# A pin that the card maps must exist on the peer, so that a misspelt map
# cannot pass as a peer that lacks the pin.
proc datasheet::check_peer_pins {card library peers} {
    set file [file tail [dict get $library path]]
    foreach peer $peers {
        set present [liberty::pins [liberty::cell $library $peer]]
        dict for {pin name} [dict get $card peer_pins $peer] {
            if {$name ni $present} {
                error "$file: $peer has no pin $name, to which the card maps $pin"
            }
        }
    }
}

# Cells of each named bench of the limits and configuration, a list that
# is empty where the bench names none.
proc datasheet::benches {limits config} {
    set benches {}
    foreach document [list $limits $config] {
        if {[dict exists $document bench]} {
            foreach bench [dict get $document bench] {
                if {[dict exists $bench name]} {
                    dict set benches [dict get $bench name] \
                        [expr {[dict exists $bench cell] ? [dict get $bench cell] : {}}]
                }
            }
        }
    }
    return $benches
}

# First bench that holds every one of cells, or "".
proc datasheet::holding {benches cells} {
    dict for {bench held} $benches {
        set complete 1
        foreach cell $cells {
            if {$cell ni $held} {
                set complete 0
                break
            }
        }
        if {$complete} {
            return $bench
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Page helpers
# ----------------------------------------------------------------------------

# Markdown table, alignments l or r
proc datasheet::table {header alignments rows} {
    set widths {}
    foreach title $header {
        lappend widths [expr {max(3, [string length $title])}]
    }
    foreach row $rows {
        set index 0
        foreach value $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header rule {*}$rows] {
        set cells {}
        foreach width $widths alignment $alignments value $row {
            if {[llength $lines] == 1} {
                set rule [string repeat - [expr {$width + 2}]]
                if {$alignment eq "r"} {
                    set rule [string replace $rule end end :]
                }
                lappend cells $rule
            } elseif {$alignment eq "r"} {
                lappend cells [format " %*s " $width $value]
            } else {
                lappend cells [format " %-*s " $width $value]
            }
        }
        lappend lines "|[join $cells |]|"
    }
    return [join $lines \n]
}

# Wrap at 76 columns
proc datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc datasheet::corner_text {sources corner} {
    set values [dict get $sources corners $corner]
    return "corner $corner ([format %.2f [dict get $values vdd]] V,\
        [dict get $values temp] C)"
}

# One corner's subsection: heading, source sentence, table and notes
proc datasheet::corner_block {sources number corner unit header alignments rows notes} {
    set lines [list "### $number Corner $corner" ""]
    lappend lines "The figures below are in $unit and come from\
        [file_list [libraries_of $sources $corner]] at [corner_text $sources $corner]."
    lappend lines ""
    lappend lines [table $header $alignments $rows] ""
    if {[llength $notes]} {
        lappend lines [join $notes " "] ""
    }
    return $lines
}

proc datasheet::file_list {paths} {
    set names {}
    foreach path $paths {
        lappend names [file tail $path]
    }
    return [series $names]
}

proc datasheet::series {names} {
    if {[llength $names] <= 1} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc datasheet::libraries_of {sources corner} {
    set paths [list [dict get $sources options lib $corner]]
    if {[llength [kit_peers [dict get $sources card]]]} {
        lappend paths [dict get [dict get $sources kit $corner] path]
    }
    return $paths
}

proc datasheet::signal_inputs {card} {
    return [card::pins $card {input}]
}

proc datasheet::outputs {card vector} {
    set values [dict create]
    dict for {output expression} [dict get $card functions] {
        dict set values $output [liberty::evaluate $expression $vector]
    }
    return $values
}

# Outputs of a sequential card while it stores the given state
proc datasheet::stored_outputs {card state} {
    set storage [liberty::storage [dict get $card flipflop]]
    return [outputs $card [dict create [dict get $storage state] $state \
                               [dict get $storage state_n] [expr {!$state}]]]
}

# Signal arcs of a card as {input output timing_types edges}. A
# combinational arc takes any timing group and both output edges. A
# flipflop has arcs from its clock and from each asynchronous pin, and
# the latter move each output one way only. A domino cell's clock moves
# its output both ways, and a data input only rises while the clock is
# high, so its arc has a rising edge alone.
proc datasheet::signal_arcs {card} {
    set arcs {}
    if {[card::is_domino $card]} {
        set clock [dict get $card domino clock]
        dict for {output expression} [dict get $card functions] {
            foreach input [signal_inputs $card] {
                if {$input in [pin_names $expression]} {
                    set edges [expr {$input eq $clock ? {rise fall} : {rise}}]
                    lappend arcs [list $input $output {} $edges]
                }
            }
        }
        return $arcs
    }
    if {![card::is_sequential $card]} {
        dict for {output expression} [dict get $card functions] {
            foreach input [signal_inputs $card] {
                if {$input in [pin_names $expression]} {
                    lappend arcs [list $input $output {} {rise fall}]
                }
            }
        }
        return $arcs
    }
    set storage [liberty::storage [dict get $card flipflop]]
    set clock_type [expr {[dict get $storage clock_level] ? "rising_edge" : "falling_edge"}]
    foreach output [dict keys [dict get $card functions]] {
        lappend arcs [list [dict get $storage clock] $output $clock_type {rise fall}]
        foreach entry [dict get $storage asynchronous] {
            set level [dict get [stored_outputs $card [dict get $entry value]] $output]
            lappend arcs [list [dict get $entry pin] $output \
                              [expr {$level ? "preset" : "clear"}] \
                              [expr {$level ? "rise" : "fall"}]]
        }
    }
    return $arcs
}

proc datasheet::edge_word {level} {
    return [expr {$level ? "rising" : "falling"}]
}

proc datasheet::level_word {level} {
    return [expr {$level ? "high" : "low"}]
}

proc datasheet::state_label {vector} {
    set parts {}
    dict for {name value} $vector {
        lappend parts "$name=$value"
    }
    if {![llength $parts]} {
        return "any"
    }
    return [join $parts {, }]
}

# Library point for the stated slew and load, in the library's own units.
# The conversion is rounded to 12 digits, so that a point on an index
# edge does not fall one rounding step outside the table.
proc datasheet::point {library} {
    variable slew_ps
    variable load_ff
    set slew [expr {$slew_ps * 1e-12 / [liberty::scale $library time]}]
    set load [expr {$load_ff * 1e-15 / [liberty::scale $library capacitance]}]
    return [list [expr {double([format %.12g $slew])}] [expr {double([format %.12g $load])}]]
}

proc datasheet::pin_names {expression} {
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]]
}

# Each compared cell of a corner as {name cell file role}.
proc datasheet::compared {sources corner} {
    set card [dict get $sources card]
    set library [dict get $sources lib $corner]
    set result [list [list [dict get $card name] \
                          [liberty::cell $library [dict get $card name]] \
                          [file tail [dict get $library path]] cell]]
    if {[dict exists $sources kit $corner]} {
        set kit [dict get $sources kit $corner]
        foreach peer [kit_peers $card] {
            lappend result [list $peer [liberty::cell $kit $peer] \
                                [file tail [dict get $kit path]] peer]
        }
    }
    return $result
}

proc datasheet::missing_pin {cell names} {
    set present [liberty::pins $cell]
    foreach name $names {
        if {$name ni $present} {
            return $name
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

proc datasheet::section_function {sources section} {
    set card [dict get $sources card]
    set name [dict get $card name]
    set lines [list "## $section. Function" ""]
    set functions [dict get $card functions]
    if {![dict size $functions]} {
        set text "$name has no logic function."
        if {[dict exists $card notes]} {
            append text " [join [dict get $card notes] { }]"
        }
        lappend lines $text ""
        return $lines
    }

    set special ""
    if {[card::is_sequential $card]} {
        set special sequential_function
    } elseif {[card::is_domino $card]} {
        set special domino_function
    }
    if {$special ne ""} {
        lappend lines {*}[$special $sources]
        if {[dict exists $card notes]} {
            lappend lines [join [dict get $card notes] " "] ""
        }
        return $lines
    }

    set inputs [signal_inputs $card]
    set outputs [dict keys $functions]
    set equations {}
    dict for {output expression} $functions {
        lappend equations "$output = $expression"
    }
    lappend lines "The function is [join $equations {, }], in Liberty notation.\
        The truth table below is computed from\
        [file tail [dict get $sources options card]] for every input vector."
    lappend lines ""
    set rows {}
    foreach vector [card::vectors $inputs] {
        lappend rows [concat [dict values $vector] [dict values [outputs $card $vector]]]
    }
    set header [concat $inputs $outputs]
    lappend lines [table $header [lrepeat [llength $header] r] $rows] ""
    if {[dict exists $card notes]} {
        lappend lines [join [dict get $card notes] " "] ""
    }
    return $lines
}

# Function table of a flipflop: each asynchronous pin asserted, each
# data vector at the clock edge, and the clock without its edge.
proc datasheet::sequential_function {sources} {
    set card [dict get $sources card]
    set storage [liberty::storage [dict get $card flipflop]]
    set state [dict get $storage state]
    set clock [dict get $storage clock]
    set clock_level [dict get $storage clock_level]
    set inputs [signal_inputs $card]
    set outputs [dict keys [dict get $card functions]]

    set text "The cell stores $state, with [dict get $storage state_n] its complement.\
        On the [edge_word $clock_level] edge of $clock, $state takes\
        [dict get $storage next_state]."
    foreach entry [dict get $storage asynchronous] {
        append text " While [dict get $entry pin] is [level_word [dict get $entry active]],\
            $state is [dict get $entry value] whatever $clock does."
    }
    set equations {}
    dict for {output expression} [dict get $card functions] {
        lappend equations "$output = $expression"
    }
    append text " The outputs are [series $equations], in Liberty notation. The table\
        below is computed from [file tail [dict get $sources options card]]. A pin\
        marked any can take either level, and held outputs keep their levels."
    set lines [list $text ""]

    set released [dict create]
    foreach entry [dict get $storage asynchronous] {
        dict set released [dict get $entry pin] [expr {![dict get $entry active]}]
    }
    set rows {}
    foreach entry [dict get $storage asynchronous] {
        set row {}
        foreach input $inputs {
            if {$input eq [dict get $entry pin]} {
                lappend row [dict get $entry active]
            } else {
                lappend row any
            }
        }
        lappend rows [concat $row [dict values [stored_outputs $card [dict get $entry value]]]]
    }
    set edge [expr {$clock_level ? "rise" : "fall"}]
    foreach vector [card::vectors [dict get $storage data]] {
        set row {}
        foreach input $inputs {
            if {$input eq $clock} {
                lappend row $edge
            } elseif {[dict exists $vector $input]} {
                lappend row [dict get $vector $input]
            } elseif {[dict exists $released $input]} {
                lappend row [dict get $released $input]
            } else {
                lappend row any
            }
        }
        set next [liberty::evaluate [dict get $storage next_state] $vector]
        lappend rows [concat $row [dict values [stored_outputs $card $next]]]
    }
    set row {}
    foreach input $inputs {
        if {$input eq $clock} {
            lappend row "no $edge"
        } elseif {[dict exists $released $input]} {
            lappend row [dict get $released $input]
        } else {
            lappend row any
        }
    }
    lappend rows [concat $row [lrepeat [llength $outputs] held]]

    set header [concat $inputs $outputs]
    lappend lines [table $header [lrepeat [llength $header] r] $rows] ""
    return $lines
}

# Function table of a domino cell: the precharge while the clock is low,
# then each data vector while it is high.
proc datasheet::domino_function {sources} {
    set card [dict get $sources card]
    set clock [dict get $card domino clock]
    set inputs [signal_inputs $card]
    set data [lsearch -all -inline -exact -not $inputs $clock]
    set outputs [dict keys [dict get $card functions]]

    # The card reader has checked that no output is high with the clock low.
    set low [dict create]
    foreach input $inputs {
        dict set low $input 0
    }
    set precharged [outputs $card $low]
    set levels {}
    dict for {output level} $precharged {
        lappend levels "$output is [level_word $level]"
    }

    set equations {}
    dict for {output expression} [dict get $card functions] {
        lappend equations "$output = $expression"
    }
    set verb [expr {[llength $data] == 1 ? "does" : "do"}]
    set text "The function is [series $equations], in Liberty notation. While $clock\
        is low the node [dict get $card domino node] precharges and [series $levels],\
        whatever [series $data] $verb. While $clock is high the cell evaluates, and\
        [series $data] may then only rise. The table below is computed from\
        [file tail [dict get $sources options card]], and a pin marked any can\
        take either level."
    set lines [list $text ""]

    set row {}
    foreach input $inputs {
        lappend row [expr {$input eq $clock ? 0 : "any"}]
    }
    set rows [list [concat $row [dict values $precharged]]]
    foreach vector [card::vectors $data] {
        dict set vector $clock 1
        set row {}
        foreach input $inputs {
            lappend row [dict get $vector $input]
        }
        lappend rows [concat $row [dict values [outputs $card $vector]]]
    }
    set header [concat $inputs $outputs]
    lappend lines [table $header [lrepeat [llength $header] r] $rows] ""
    return $lines
}

# The characterised function of each output must agree with the card, as
# must the ff group of a sequential card and the clock of a domino cell.
proc datasheet::check_functions {sources} {
    set card [dict get $sources card]
    set inputs [signal_inputs $card]
    set names [concat $inputs [card::states $card]]
    dict for {corner library} [dict get $sources lib] {
        set cell [liberty::cell $library [dict get $card name]]
        set file [file tail [dict get $library path]]
        if {[card::is_sequential $card]} {
            if {[catch {liberty::flipflop $cell} found]} {
                error "$file: $found"
            }
            set difference [liberty::flipflop_difference [dict get $card flipflop] $found]
            if {$difference ne ""} {
                error "$file: ff group of [dict get $card name]: $difference"
            }
        }
        if {[card::is_domino $card]} {
            set clock [dict get $card domino clock]
            if {[catch {liberty::pin $cell $clock} pin]} {
                error "$file: [dict get $card name] has no pin $clock"
            }
            if {[liberty::attribute $pin clock ""] ne "true"} {
                error "$file: pin $clock of [dict get $card name] is not marked clock : true"
            }
        }
        dict for {output expression} [dict get $card functions] {
            if {[catch {liberty::pin $cell $output} pin]} {
                error "$file: [dict get $card name] has no pin $output"
            }
            set characterised [liberty::attribute $pin function ""]
            if {$characterised eq ""} {
                error "$file: pin $output of [dict get $card name] has no function"
            }
            foreach vector [card::vectors $names] {
                if {[catch {liberty::evaluate $characterised $vector} found]} {
                    error "$file: $found"
                }
                if {$found != [liberty::evaluate $expression $vector]} {
                    error "$file: function of $output is '$characterised',\
                        the card gives '$expression'"
                }
            }
        }
    }
}

proc datasheet::section_pins {sources section} {
    set card [dict get $sources card]
    set name [dict get $card name]
    set corners [dict keys [dict get $sources corners]]
    set paths {}
    foreach corner $corners {
        lappend paths [dict get $sources options lib $corner]
    }

    set lines [list "## $section. Pins" ""]
    set where {}
    foreach corner $corners path $paths {
        lappend where "[file tail $path] at [corner_text $sources $corner]"
    }
    lappend lines "The pins are listed below. Capacitances are in fF and come from\
        [join $where { and }]. Power and ground pins carry none."
    lappend lines ""

    set header {Pin Direction}
    set alignments {l l}
    foreach corner $corners {
        lappend header "Rise $corner" "Fall $corner"
        lappend alignments r r
    }
    set rows {}
    foreach direction {input output inout power ground} {
        foreach pin [card::pins $card [list $direction]] {
            set row [list $pin $direction]
            foreach corner $corners {
                set library [dict get $sources lib $corner]
                set file [file tail [dict get $library path]]
                set cell [liberty::cell $library $name]
                if {$direction in {power ground}} {
                    set pg [liberty::pg_pins $cell]
                    if {[dict size $pg] && ![dict exists $pg $pin]} {
                        error "$file: $name has no pg_pin $pin"
                    }
                    lappend row - -
                    continue
                }
                if {[catch {liberty::pin $cell $pin} group]} {
                    error "$file: $name has no pin $pin"
                }
                set found [liberty::attribute $group direction ""]
                if {$found ne $direction} {
                    error "$file: pin $pin of $name is '$found', the card says $direction"
                }
                foreach edge {rise fall} {
                    if {[catch {liberty::capacitance $group $edge} value]} {
                        if {$direction eq "input"} {
                            error "$file: input $pin of $name has no capacitance"
                        }
                        lappend row -
                        continue
                    }
                    set femtofarad [expr {$value * [liberty::scale $library capacitance] / 1e-15}]
                    lappend row [format %.3f $femtofarad]
                }
            }
            lappend rows $row
        }
    }
    lappend lines [table $header $alignments $rows] ""
    return $lines
}

# Rows of one corner for timing or energy. Edges pairs each output edge
# with its tables, and each table with its quantity (time or energy).
proc datasheet::arc_rows {sources corner kind edges notes_name} {
    upvar 1 $notes_name notes
    set card [dict get $sources card]
    set rows {}
    foreach entry [compared $sources $corner] {
        lassign $entry name cell file role
        set library [expr {$role eq "cell" ? [dict get $sources lib $corner]
                           : [dict get $sources kit $corner]}]
        lassign [point $library] slew load
        foreach arc [signal_arcs $card] {
            lassign $arc input output types wanted
            set from [card::peer_pin $card $name $input]
            set to [card::peer_pin $card $name $output]
            set missing [missing_pin $cell [list $from $to]]
            if {$missing ne ""} {
                if {$role eq "cell"} {
                    error "$file: $name has no pin $missing"
                }
                lappend notes "$name has no pin $missing, so $file gives no\
                    $input to $output figures for it."
                continue
            }
            if {$kind eq "timing"} {
                set groups [liberty::timings $cell $to $from $types]
            } else {
                set groups [liberty::powers $cell $to $from]
            }
            if {![llength $groups]} {
                if {$role eq "cell"} {
                    error "$file: $name has no $kind arc from $input to $output"
                }
                lappend notes "$file has no $kind arc of $name from $input to $output."
                continue
            }
            foreach {edge tables} $edges {
                if {$edge ni $wanted} {
                    continue
                }
                set row [list $name "$input to $output" $edge]
                foreach {table quantity} $tables {
                    if {[catch {liberty::largest $groups $table $slew $load} value]} {
                        error "$file: $name $input to $output $table: $value"
                    }
                    if {$quantity eq "time"} {
                        set value [expr {$value * [liberty::scale $library time] / 1e-12}]
                        lappend row [format %.1f $value]
                    } else {
                        set value [expr {$value * [liberty::scale $library energy] / 1e-15}]
                        lappend row [format %.3f $value]
                    }
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

proc datasheet::point_text {} {
    variable slew_ps
    variable load_ff
    return "an input slew of $slew_ps ps and a load of $load_ff fF"
}

proc datasheet::section_timing {sources section} {
    set name [dict get $sources card name]
    set lines [list "## $section. Timing" ""]
    if {![dict size [dict get $sources card functions]]} {
        lappend lines "$name has no signal arcs." ""
        return $lines
    }
    set text "Delay and output transition are read at [point_text],\
        interpolated bilinearly in each table. The edge is that of the output."
    if {[card::is_sequential [dict get $sources card]]} {
        set storage [liberty::storage [dict get $sources card flipflop]]
        append text " Arcs from [dict get $storage clock] start at its\
            [edge_word [dict get $storage clock_level]] edge."
        foreach entry [dict get $storage asynchronous] {
            append text " Arcs from [dict get $entry pin] start at its\
                [edge_word [dict get $entry active]] edge, which\
                [expr {[dict get $entry value] ? "presets" : "clears"}] the cell,\
                so each output moves one way only."
        }
    }
    if {[card::is_domino [dict get $sources card]]} {
        set clock [dict get $sources card domino clock]
        set data [lsearch -all -inline -exact -not [signal_inputs [dict get $sources card]] $clock]
        append text " The rise from $clock starts at its rising edge, which begins the\
            evaluation, and the fall at its falling edge, which begins the precharge.\
            [series $data] move the output only by rising while $clock is high,\
            so their arcs have a rising edge alone."
    }
    append text " Where an arc has several timing groups with different when\
        conditions, the largest value at the point is given."
    lappend lines $text ""
    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set notes {}
        set rows [arc_rows $sources $corner timing {
            rise {cell_rise time rise_transition time}
            fall {cell_fall time fall_transition time}
        } notes]
        lappend lines {*}[corner_block $sources "$section.$number" $corner ps \
                              {Cell Arc Edge {Delay (ps)} {Transition (ps)}} {l l l r r} $rows $notes]
        incr number
    }
    return $lines
}

proc datasheet::check_label {check} {
    if {[dict get $check kind] eq "width"} {
        return "pulse width"
    }
    return [dict get $check kind]
}

# Timing checks of a flipflop, with the compared cells side by side.
proc datasheet::section_constraints {sources section} {
    variable slew_ps
    set card [dict get $sources card]
    set name [dict get $card name]
    set storage [liberty::storage [dict get $card flipflop]]
    set clock [dict get $storage clock]
    set edge "[edge_word [dict get $storage clock_level]] edge of $clock"
    set checks [liberty::checks [dict get $card flipflop]]

    set lines [list "## $section. Constraints" ""]
    set text "Setup, hold, recovery and removal are read at an input slew of\
        $slew_ps ps on both the constrained pin and $clock, and pulse widths at\
        $slew_ps ps on their own pin, interpolated in each table. Setup and\
        recovery are measured before the $edge, and hold and removal after it."
    foreach entry [dict get $storage asynchronous] {
        append text " Recovery and removal apply to the\
            [edge_word [expr {![dict get $entry active]}]] edge of\
            [dict get $entry pin], which releases the [dict get $entry key]."
    }
    append text " The edge column gives the edge of the constrained pin, or the\
        level of the pulse. Where several timing groups give a constraint,\
        the largest value at the point is given."
    lappend lines $text ""

    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set notes {}
        set columns {}
        foreach entry [compared $sources $corner] {
            lassign $entry peer cell file role
            set names [lmap check $checks {card::peer_pin $card $peer [dict get $check pin]}]
            set missing [missing_pin $cell $names]
            if {$missing ne ""} {
                if {$role eq "cell"} {
                    error "$file: $name has no pin $missing"
                }
                lappend notes "$peer has no pin $missing in $file, so it is left out."
                continue
            }
            set library [expr {$role eq "cell" ? [dict get $sources lib $corner]
                               : [dict get $sources kit $corner]}]
            set slew [lindex [point $library] 0]
            set values {}
            foreach check $checks {
                set pin [card::peer_pin $card $peer [dict get $check pin]]
                set related [card::peer_pin $card $peer [dict get $check related]]
                set label "[check_label $check] of [dict get $check pin]"
                set status [catch {
                    set groups [liberty::required_timings $cell $pin $related \
                                    [dict get $check timing_type]]
                    liberty::constraint $groups [dict get $check table] $slew $slew
                } value]
                if {$status && $role eq "cell"} {
                    error "$file: $name $label: $value"
                }
                if {$status} {
                    lappend notes "$file gives no [dict get $check edge] $label\
                        for $peer."
                    lappend values -
                    continue
                }
                set value [expr {$value * [liberty::scale $library time] / 1e-12}]
                lappend values [format %.1f $value]
            }
            lappend columns [list $peer $values]
        }

        set header {Constraint Pin Edge}
        set alignments {l l l}
        foreach column $columns {
            lappend header [lindex $column 0]
            lappend alignments r
        }
        set rows {}
        set index 0
        foreach check $checks {
            set row [list [check_label $check] [dict get $check pin] [dict get $check edge]]
            foreach column $columns {
                lappend row [lindex $column 1 $index]
            }
            lappend rows $row
            incr index
        }
        lappend lines {*}[corner_block $sources "$section.$number" $corner ps \
                              $header $alignments $rows $notes]
        incr number
    }
    return $lines
}

# Checks of each data input of a domino cell: setup of its fall before
# the clock rises and hold of its fall after the clock falls.
proc datasheet::domino_checks {card} {
    set clock [dict get $card domino clock]
    set checks {}
    foreach pin [signal_inputs $card] {
        if {$pin eq $clock} {
            continue
        }
        lappend checks [dict create kind setup pin $pin related $clock \
                            timing_type setup_rising table fall_constraint clock_edge rise]
        lappend checks [dict create kind hold pin $pin related $clock \
                            timing_type hold_falling table fall_constraint clock_edge fall]
    }
    return $checks
}

proc datasheet::section_checks {sources section} {
    variable slew_ps
    set card [dict get $sources card]
    set name [dict get $card name]
    set clock [dict get $card domino clock]
    set outputs [dict keys [dict get $card functions]]

    set lines [list "## $section. Input checks" ""]
    lappend lines "Setup and hold are read at an input slew of $slew_ps ps on both the\
        data pin and $clock, interpolated in each table. Each check is of a\
        falling data input. Setup is the time from the fall to the rising edge of\
        $clock, and hold the time from the falling edge of $clock to the fall, both\
        at 50 %, so a negative setup lets the input fall after the rising edge and\
        a negative hold before the falling edge. A fall between the two limits can\
        leave [series $outputs] at a stale 1. Where several timing groups give a\
        check, the largest value at the point is given."
    lappend lines ""

    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set library [dict get $sources lib $corner]
        set file [file tail [dict get $library path]]
        set cell [liberty::cell $library $name]
        set slew [lindex [point $library] 0]
        set rows {}
        foreach check [domino_checks $card] {
            set pin [dict get $check pin]
            set status [catch {
                set groups [liberty::required_timings $cell $pin $clock \
                                [dict get $check timing_type]]
                liberty::constraint $groups [dict get $check table] $slew $slew
            } value]
            if {$status} {
                error "$file: $name [dict get $check kind] of $pin: $value"
            }
            set value [expr {$value * [liberty::scale $library time] / 1e-12}]
            lappend rows [list [dict get $check kind] $pin fall \
                              "$clock [dict get $check clock_edge]" [format %.1f $value]]
        }
        lappend lines {*}[corner_block $sources "$section.$number" $corner ps \
                              {Constraint Pin Edge Against {Time (ps)}} {l l l l r} $rows {}]
        incr number
    }
    return $lines
}

proc datasheet::section_energy {sources section} {
    set name [dict get $sources card name]
    set lines [list "## $section. Energy" ""]
    if {![dict size [dict get $sources card functions]]} {
        lappend lines "$name has no signal arcs, so it draws no switching energy." ""
        return $lines
    }
    lappend lines "The internal energy per output edge, without the energy that\
        charges the load, is read at [point_text]. Where several internal_power\
        groups cover an arc, the largest value at the point is given."
    lappend lines ""
    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set notes {}
        set rows [arc_rows $sources $corner power {
            rise {rise_power energy}
            fall {fall_power energy}
        } notes]
        lappend lines {*}[corner_block $sources "$section.$number" $corner fJ \
                              {Cell Arc Edge {Energy (fJ)}} {l l l r} $rows $notes]
        incr number
    }
    return $lines
}

# The leakage_power group of a cell whose when holds in one state.
proc datasheet::state_leakage {name cell file state} {
    set matches {}
    foreach pair [liberty::leakage_states $cell] {
        lassign $pair when value
        if {$when eq ""} {
            lappend matches $value
            continue
        }
        if {[catch {liberty::evaluate $when $state} holds]} {
            error "$file: $name: $holds"
        }
        if {$holds} {
            lappend matches $value
        }
    }
    if {[llength $matches] == 0} {
        error "$file: no leakage_power group of $name holds at [state_label $state]"
    }
    if {[llength $matches] > 1} {
        error "$file: [llength $matches] leakage_power groups of $name hold at\
            [state_label $state]"
    }
    return [lindex $matches 0]
}

# Pin levels of every leakage state: each input vector with the outputs
# of the card, and for a flipflop with each state that the inputs allow.
proc datasheet::leakage_states {card} {
    set inputs [signal_inputs $card]
    if {![card::is_sequential $card]} {
        return [lmap vector [card::vectors $inputs] {
            dict merge $vector [outputs $card $vector]
        }]
    }
    set storage [liberty::storage [dict get $card flipflop]]
    set states {}
    foreach vector [card::vectors $inputs] {
        set stored {0 1}
        foreach entry [dict get $storage asynchronous] {
            if {[dict get $vector [dict get $entry pin]] == [dict get $entry active]} {
                set stored [list [dict get $entry value]]
            }
        }
        foreach state $stored {
            lappend states [dict merge $vector [stored_outputs $card $state]]
        }
    }
    return $states
}

proc datasheet::section_leakage {sources section} {
    set card [dict get $sources card]
    set name [dict get $card name]
    set inputs [signal_inputs $card]
    set known [concat $inputs [card::pins $card {output}] [card::pins $card {inout}]]
    set lines [list "## $section. Leakage" ""]
    if {[card::is_sequential $card]} {
        lappend lines "Leakage is given in pW for every input state, with each\
            stored state that the inputs allow. Each state is matched to the\
            leakage_power group whose when condition holds for the inputs and\
            the outputs. The last row is the cell_leakage_power of each file."
    } elseif {[llength $inputs]} {
        lappend lines "Leakage is given in pW for every input state. Each state is\
            matched to the leakage_power group whose when condition holds for\
            the inputs and for the outputs computed from the card.\
            The last row is the cell_leakage_power of each file."
    } else {
        lappend lines "$name has no inputs, so only its cell_leakage_power is given, in pW."
    }
    lappend lines ""

    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set notes {}
        set columns {}
        foreach entry [compared $sources $corner] {
            lassign $entry peer cell file role
            set names [lmap pin $known {card::peer_pin $card $peer $pin}]
            set missing [missing_pin $cell $names]
            if {$missing ne "" && $role eq "peer"} {
                lappend notes "$peer has no pin $missing in $file, so it is left out."
                continue
            }
            set foreign {}
            foreach pair [liberty::leakage_states $cell] {
                foreach pin [pin_names [lindex $pair 0]] {
                    if {$pin ni $names && $pin ni $foreign} {
                        lappend foreign $pin
                    }
                }
            }
            if {[llength $foreign] && $role eq "peer"} {
                lappend notes "$peer is left out, because its leakage conditions\
                    in $file name [join $foreign {, }], which $name lacks."
                continue
            }
            lappend columns $entry
        }

        set library [dict get $sources lib $corner]
        set scales {}
        foreach entry $columns {
            lassign $entry peer cell file role
            set owner [expr {$role eq "cell" ? $library : [dict get $sources kit $corner]}]
            lappend scales [expr {[liberty::scale $owner leakage_power] / 1e-12}]
        }

        set rows {}
        if {[llength $inputs]} {
            foreach state [leakage_states $card] {
                set row [list [state_label $state]]
                foreach entry $columns scale $scales {
                    lassign $entry peer cell file role
                    set own [dict create]
                    dict for {pin level} $state {
                        dict set own [card::peer_pin $card $peer $pin] $level
                    }
                    set value [state_leakage $peer $cell $file $own]
                    lappend row [format %.2f [expr {$value * $scale}]]
                }
                lappend rows $row
            }
        }
        set row [list cell_leakage_power]
        foreach entry $columns scale $scales {
            lassign $entry peer cell file role
            if {[catch {liberty::cell_leakage $cell} value]} {
                error "$file: $peer has no cell_leakage_power"
            }
            lappend row [format %.2f [expr {$value * $scale}]]
        }
        lappend rows $row

        set header [list State]
        set alignments [list l]
        foreach entry $columns {
            lappend header [lindex $entry 0]
            lappend alignments r
        }
        lappend lines {*}[corner_block $sources "$section.$number" $corner pW \
                              $header $alignments $rows $notes]
        incr number
    }
    return $lines
}

proc datasheet::section_physical {sources section} {
    set card [dict get $sources card]
    set name [dict get $card name]
    set macro [dict get $sources macro]
    set site [dict get $sources site]
    set lef [file tail [dict get $sources options lef]]

    set width [dict get $macro width]
    set height [dict get $macro height]
    set sites [expr {$width / [dict get $site width]}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$lef: width $width um of $name is not a whole number of\
            [dict get $site width] um sites"
    }
    set sites [expr {round($sites)}]
    if {$sites != [dict get $card sites]} {
        error "$lef: $name is $sites sites wide, the card says [dict get $card sites]"
    }
    if {abs($height - [dict get $site height]) > 1e-6} {
        error "$lef: height $height um of $name differs from the\
            [dict get $site height] um of [dict get $macro site]"
    }

    set lines [list "## $section. Physical" ""]
    lappend lines "The size comes from the SIZE line of $lef and the site width from\
        [dict get $site file]."
    lappend lines ""
    set rows [list \
        [list Width [format %.3f $width] um] \
        [list Height [format %.3f $height] um] \
        [list Sites $sites "[dict get $macro site], [format %.2f [dict get $site width]] um"] \
        [list Area [format %.3f [expr {$width * $height}]] um2]]
    lappend lines [table {Figure Value Unit} {l r l} $rows] ""

    set peers [kit_peers $card]
    if {[llength $peers]} {
        set corner [lindex [dict keys [dict get $sources corners]] 0]
        set kit [dict get $sources kit $corner]
        lappend lines "The kit peers' areas come from [file tail [dict get $kit path]]\
            at [corner_text $sources $corner]."
        lappend lines ""
        set rows {}
        foreach peer $peers {
            lappend rows [list $peer [format %.3f [liberty::area [liberty::cell $kit $peer]]]]
        }
        lappend lines [table {Cell {Area (um2)}} {l r} $rows] ""
    }

    dict for {composite cells} [dict get $card composites] {
        set corner [lindex [dict keys [dict get $sources corners]] 0]
        set kit [dict get $sources kit $corner]
        lappend lines "The areas of the kit cells of $composite and their total come from\
            [file tail [dict get $kit path]] at [corner_text $sources $corner]."
        lappend lines ""
        set rows {}
        set total 0.0
        foreach cell $cells {
            set area [liberty::area [liberty::cell $kit $cell]]
            lappend rows [list $cell [format %.3f $area]]
            set total [expr {$total + $area}]
        }
        lappend rows [list "$composite, total" [format %.3f $total]]
        lappend lines [table {Cell {Area (um2)}} {l r} $rows] ""
    }
    return $lines
}

# Slowest delay on each output edge, energy of one output rise and fall,
# leakage and area of one cell of a library, in ps, fJ, pW and um2.
proc datasheet::comparison_figures {card library name} {
    set file [file tail [dict get $library path]]
    set cell [liberty::cell $library $name]
    lassign [point $library] slew load
    set time [expr {[liberty::scale $library time] / 1e-12}]
    set energy [expr {[liberty::scale $library energy] / 1e-15}]
    set figures [dict create]
    foreach output [dict keys [dict get $card functions]] {
        set pin [card::peer_pin $card $name $output]
        if {$pin ni [liberty::pins $cell]} {
            error "$file: $name has no pin $pin"
        }
        foreach {key groups tables} [list \
            delay [liberty::timings $cell $pin] {rise cell_rise fall cell_fall} \
            energy [liberty::powers $cell $pin] {rise rise_power fall fall_power}] {
            foreach {edge table} $tables {
                if {[catch {liberty::largest $groups $table $slew $load} value]} {
                    error "$file: $name $table of $pin: $value"
                }
                set scale [expr {$key eq "delay" ? $time : $energy}]
                set value [expr {$value * $scale}]
                if {![dict exists $figures $key$edge] || $value > [dict get $figures $key$edge]} {
                    dict set figures $key$edge $value
                }
            }
        }
    }
    if {[catch {liberty::cell_leakage $cell} leakage]} {
        error "$file: $name has no cell_leakage_power"
    }
    if {[catch {liberty::area $cell} area]} {
        error "$file: $name has no area"
    }
    set scale [expr {[liberty::scale $library leakage_power] / 1e-12}]
    return [list [dict get $figures delayrise] [dict get $figures delayfall] \
                [expr {[dict get $figures energyrise] + [dict get $figures energyfall]}] \
                [expr {$leakage * $scale}] $area]
}

# The cell against its peers of the same library, with the ratio of the
# cell's figure to each peer's.
proc datasheet::section_comparison {sources section} {
    set card [dict get $sources card]
    set name [dict get $card name]
    set peers [own_peers $card]
    set outputs [dict keys [dict get $card functions]]

    set lines [list "## $section. Comparison" ""]
    set text "$name is compared below with [series $peers], read from the same\
        files at [point_text]. The delays are the slowest of each cell's arcs to\
        [series $outputs] on each output edge, and the energy is the largest\
        rise energy plus the largest fall energy, for one output rise and fall.\
        Leakage is the cell_leakage_power and area the area of each cell. Each\
        ratio is that of $name over the peer."
    if {[card::is_domino $card]} {
        append text " The fall of $name is its precharge, from the falling edge of\
            [dict get $card domino clock]."
    }
    lappend lines $text ""

    set labels {
        {Slowest rise delay (ps)} %.1f
        {Slowest fall delay (ps)} %.1f
        {Energy of a rise and a fall (fJ)} %.3f
        {Leakage (pW)} %.2f
        {Area (um2)} %.3f
    }
    set header [list Figure $name]
    set alignments {l r}
    foreach peer $peers {
        lappend header $peer [expr {[llength $peers] == 1 ? "Ratio" : "Ratio to $peer"}]
        lappend alignments r r
    }
    set number 1
    foreach corner [dict keys [dict get $sources corners]] {
        set library [dict get $sources lib $corner]
        set own [comparison_figures $card $library $name]
        set others [lmap peer $peers {comparison_figures $card $library $peer}]
        set rows {}
        set index 0
        foreach {label format} $labels {
            set value [lindex $own $index]
            set row [list $label [format $format $value]]
            foreach figures $others {
                set other [lindex $figures $index]
                lappend row [format $format $other]
                if {$other == 0} {
                    lappend row -
                } else {
                    lappend row [format %.2f [expr {$value / $other}]]
                }
            }
            lappend rows $row
            incr index
        }
        lappend lines "### $section.$number Corner $corner" ""
        lappend lines "The figures below come from\
            [file_list [libraries_of $sources $corner]] at [corner_text $sources $corner]."
        lappend lines "" [table $header $alignments $rows] ""
        incr number
    }
    return $lines
}

proc datasheet::section_limits {sources section} {
    set name [dict get $sources card name]
    set options [dict get $sources options]
    set files [list [dict get $options limits] [dict get $options config]]

    set benches [benches [dict get $sources limits] [dict get $sources config]]

    set rows {}
    foreach document [list [dict get $sources limits] [dict get $sources config]] path $files {
        foreach kind {spec goal} {
            if {![dict exists $document $kind]} {
                continue
            }
            foreach entry [dict get $document $kind] {
                if {![dict exists $entry figure]} {
                    error "[file tail $path]: a \[\[$kind\]\] entry has no figure"
                }
                set figure [dict get $entry figure]
                set bench [lindex [split $figure .] 0]
                if {$kind eq "goal"} {
                    if {![string match "$name.*" $figure]} {
                        continue
                    }
                    set label goal
                } else {
                    # A row that names its cell bears on that cell alone.
                    if {[dict exists $entry cell]} {
                        if {[dict get $entry cell] ne $name} {
                            continue
                        }
                    } elseif {![dict exists $benches $bench]
                              || $name ni [dict get $benches $bench]} {
                        continue
                    }
                    set label [expr {[dict exists $entry name] ? [dict get $entry name] : "-"}]
                    if {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"} {
                        append label " (stretch)"
                    }
                }
                set row [list $label $figure]
                foreach key {min max unit about} {
                    lappend row [expr {[dict exists $entry $key] ? [dict get $entry $key] : "-"}]
                }
                lappend rows $row
            }
        }
    }

    set lines [list "## $section. Limits" ""]
    if {[llength $rows]} {
        lappend lines "The specification rows that bear on $name are listed below, from\
            [file_list $files]."
        lappend lines ""
        lappend lines [table {Name Figure Min Max Unit About} {l l r r l l} $rows] ""
    } else {
        lappend lines "[file_list $files] set no limit on $name." ""
    }
    lappend lines "The measured figures are printed by the sign-off run in spec/table.md\
        and are not part of this page."
    lappend lines ""
    return $lines
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc datasheet::page {sources} {
    set card [dict get $sources card]
    set name [dict get $card name]
    check_functions $sources

    set lines [list "# $name" ""]
    set sites [dict get $card sites]
    set text "[dict get $card summary]. It is $sites [expr {$sites == 1 ? "site" : "sites"}]\
        wide on the [dict get $sources macro site] row."
    set peers [kit_peers $card]
    if {[llength $peers]} {
        append text " It is compared below with [series $peers] from the kit."
    }
    set own [own_peers $card]
    if {[llength $own]} {
        append text " It is compared below with [series $own] of the same library."
    }
    foreach peer [dict get $card peers] {
        set map [dict get $card peer_pins $peer]
        if {[dict size $map] == 1} {
            append text " Pin [dict keys $map] is compared with pin [dict values $map] of $peer."
        } elseif {[dict size $map]} {
            append text " Pins [series [dict keys $map]] are compared with pins\
                [series [dict values $map]] of $peer."
        }
    }
    dict for {composite cells} [dict get $card composites] {
        append text " The [dict get $sources compare_bench $composite] bench of the\
            sign-off run compares it with\
            $composite, the kit cells [series $cells] wired to the same function,\
            and prints the delay, energy and leakage ratios."
    }
    lappend lines $text ""
    set sections {function pins timing energy leakage physical limits}
    if {[card::is_sequential $card]} {
        set sections {function pins timing constraints energy leakage physical limits}
    } elseif {[card::is_domino $card]} {
        set sections {function pins timing checks energy leakage physical}
        if {[llength $own]} {
            lappend sections comparison
        }
        lappend sections limits
    }
    set number 1
    foreach section $sections {
        lappend lines {*}[section_$section $sources $number]
        incr number
    }
    lappend lines "<!-- Generated by tools/datasheet.tcl from [dict get $sources options card]. -->"

    set wrapped {}
    foreach line $lines {
        if {[string index $line 0] in {| # <}} {
            lappend wrapped $line
        } else {
            lappend wrapped [paragraph $line]
        }
    }
    return "[join $wrapped \n]\n"
}

proc datasheet::write {arguments} {
    set options [options $arguments]
    set text [page [gather $options]]
    set output [dict get $options out]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    return $output
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::write $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
