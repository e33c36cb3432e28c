# ============================================================================
# liberty.tcl    Liberty reader and table lookup
# ============================================================================

namespace eval liberty {

    # Comments, strings, line continuations, punctuation, words and any
    # other single character, matched longest first at each position.
    variable pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {//[^\n]*}
        {"(?:[^"\\]|\\.)*"}
        {\\[ \t]*\r?\n}
        {[{}();:,]}
        {(?:[^\s{}();:,"\\/]|/(?![*/]))+}
        {\S}
    } |]

    variable transition_variables {
        input_net_transition input_transition_time related_pin_transition
    }
    variable capacitance_variables {
        total_output_net_capacitance equal_or_opposite_output_net_capacitance
    }
    variable constraint_variables {constrained_pin_transition related_pin_transition}

    variable timing_types {
        combinational combinational_rise combinational_fall
        three_state_enable three_state_enable_rise three_state_enable_fall
        three_state_disable three_state_disable_rise three_state_disable_fall
        rising_edge falling_edge preset clear
        setup_rising setup_falling hold_rising hold_falling
        recovery_rising recovery_falling removal_rising removal_falling
        non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling
        skew_rising skew_falling min_pulse_width minimum_period
        max_clock_tree_path min_clock_tree_path
        nochange_high_high nochange_high_low nochange_low_high nochange_low_low
    }

    # Parser state
    variable path     ""
    variable text     ""
    variable kinds    {}
    variable words    {}
    variable starts   {}
    variable ends     {}
    variable breaks   {}
    variable position 0
    variable wanted   {}
    variable templates {}
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# The library group comes back as a dict with type, names, line, attributes
# (simple), complex (a list of {name arguments}) and groups (child groups),
# plus the path it was read from. Groups that carry values also hold the
# parsed table under the key table. With cells named, other cells are
# skipped and a named cell that is absent is an error.
proc liberty::read {path {cells {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {LIBERTY read} "liberty: no readable file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [parse $text $path $cells]
}

proc liberty::parse {source label {cells {}}} {
    variable path $label
    variable text $source
    variable wanted $cells
    variable templates [dict create]
    variable position 0
    try {
        set library [parse_library]
    } finally {
        clear
    }
    dict set library path $label

    set found [cells $library]
    foreach cell $cells {
        if {$cell ni $found} {
            return -code error -errorcode {LIBERTY read} "liberty: $label: no cell $cell"
        }
    }
    return $library
}

proc liberty::parse_library {} {
    variable kinds
    variable words
    variable position

    tokenize
    while {[is p ";"]} {
        incr position
    }
    if {$position >= [llength $kinds]} {
        fail end "no library group"
    }
    lassign [statement] kind type library
    if {$kind ne "group" || $type ne "library"} {
        fail 0 "the file does not start with a library group"
    }
    while {$position < [llength $kinds]} {
        if {![is p ";"]} {
            fail $position "'[lindex $words $position]' after the end of the library group"
        }
        incr position
    }
    return $library
}

# Free the token lists
proc liberty::clear {} {
    foreach name {text kinds words starts ends breaks templates} {
        set ::liberty::$name {}
    }
}

proc liberty::fail {where message} {
    variable path
    return -code error -errorcode {LIBERTY parse} \
        "liberty: $path:[line $where]: $message"
}

proc liberty::line {where} {
    variable text
    variable starts
    variable breaks
    if {$where eq "end" || $where >= [llength $starts]} {
        set offset [string length $text]
    } else {
        set offset [lindex $starts $where]
    }
    return [expr {[lsearch -sorted -integer -bisect $breaks $offset] + 2}]
}

proc liberty::tokenize {} {
    variable pattern
    variable text
    variable kinds  {}
    variable words  {}
    variable starts {}
    variable ends   {}
    variable breaks {}

    foreach pair [regexp -all -inline -indices {\n} $text] {
        lappend breaks [lindex $pair 0]
    }
    # Hot loops use if chains, because a switch in a sourced proc measured
    # about three times slower on the kit's files.
    foreach pair [regexp -all -inline -indices $pattern $text] {
        lassign $pair first last
        set head [string index $text $first]
        if {[string first $head "{}();:,"] >= 0} {
            set kind p
            set word $head
        } elseif {$head eq "\""} {
            if {$first == $last} {
                lappend starts $first
                fail [expr {[llength $starts] - 1}] "string is not closed"
            }
            set kind s
            regsub -all {\\[ \t]*\r?\n} [string range $text $first+1 $last-1] {} word
        } elseif {$head eq "/"} {
            set second [string index $text $first+1]
            if {$first < $last && $second in {* /}} {
                continue
            }
            if {$first == $last && $second eq "*"} {
                lappend starts $first
                fail [expr {[llength $starts] - 1}] "comment is not closed"
            }
            set kind w
            set word [string range $text $first $last]
        } elseif {$head eq "\\"} {
            if {$first < $last} {
                continue
            }
            lappend starts $first
            fail [expr {[llength $starts] - 1}] "backslash not at the end of a line"
        } else {
            set kind w
            set word [string range $text $first $last]
        }
        lappend kinds $kind
        lappend words $word
        lappend starts $first
        lappend ends $last
    }
}

# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

proc liberty::is {kind word} {
    variable kinds
    variable words
    variable position
    return [expr {[lindex $kinds $position] eq $kind && [lindex $words $position] eq $word}]
}

proc liberty::describe {} {
    variable words
    variable position
    if {$position >= [llength $words]} {
        return "the end of the file"
    }
    return "'[lindex $words $position]'"
}

# A line break ends a statement whose semicolon was left out.
proc liberty::break_before {} {
    variable text
    variable starts
    variable ends
    variable position
    if {$position == 0 || $position >= [llength $starts]} {
        return 0
    }
    set gap [string range $text [lindex $ends $position-1]+1 [lindex $starts $position]-1]
    regsub -all {\\[ \t]*\r?\n} $gap {} gap
    return [expr {[string first \n $gap] >= 0}]
}

proc liberty::finish {name} {
    variable position
    variable kinds
    if {[is p ";"]} {
        incr position
        return
    }
    if {[is p "\}"] || $position >= [llength $kinds] || [break_before]} {
        return
    }
    fail $position "expected ';' after $name, found [describe]"
}

# Returns {group TYPE GROUP}, {attribute NAME VALUE}, {complex NAME ARGUMENTS}
# or {skipped}.
proc liberty::statement {} {
    variable kinds
    variable words
    variable position
    variable wanted

    set first $position
    if {[lindex $kinds $position] ne "w"} {
        fail $position "expected a statement, found [describe]"
    }
    set name [lindex $words $position]
    incr position

    if {[is p ":"]} {
        incr position
        set value {}
        while {[lindex $kinds $position] in {w s}} {
            if {[llength $value] && [break_before]} {
                break
            }
            lappend value [lindex $words $position]
            incr position
        }
        if {![llength $value]} {
            fail $first "attribute $name has no value"
        }
        finish $name
        return [list attribute $name [join $value " "]]
    }

    if {[is p "("]} {
        incr position
        set arguments [arguments $first $name]
        if {[is p "\{"]} {
            incr position
            if {$name eq "cell" && [llength $wanted] && [lindex $arguments 0] ni $wanted} {
                skip $first
                return [list skipped]
            }
            return [list group $name [body $name $arguments $first]]
        }
        finish $name
        return [list complex $name $arguments]
    }

    fail $position "expected ':' or '(' after $name, found [describe]"
}

proc liberty::arguments {first name} {
    variable kinds
    variable words
    variable position
    set arguments {}
    set item {}
    while 1 {
        set kind [lindex $kinds $position]
        if {$kind in {w s}} {
            lappend item [lindex $words $position]
        } elseif {[is p ","]} {
            lappend arguments [join $item " "]
            set item {}
        } elseif {[is p ")"]} {
            if {[llength $arguments] || [llength $item]} {
                lappend arguments [join $item " "]
            }
            incr position
            return $arguments
        } elseif {$kind eq ""} {
            fail $first "'(' after $name is not closed"
        } else {
            fail $position "unexpected [describe] in the arguments of $name"
        }
        incr position
    }
}

proc liberty::skip {first} {
    variable kinds
    variable words
    variable position
    set depth 1
    set count [llength $kinds]
    while {$position < $count} {
        if {[lindex $kinds $position] eq "p"} {
            set word [lindex $words $position]
            if {$word eq "\{"} {
                incr depth
            } elseif {$word eq "\}"} {
                incr depth -1
                if {$depth == 0} {
                    incr position
                    return
                }
            }
        }
        incr position
    }
    fail $first "group is not closed"
}

proc liberty::body {type names first} {
    variable kinds
    variable position
    variable templates

    set attributes [dict create]
    set complex {}
    set lines {}
    set groups {}
    while 1 {
        if {$position >= [llength $kinds]} {
            fail $first "group $type ([join $names {, }]) is not closed"
        }
        if {[is p "\}"]} {
            incr position
            break
        }
        if {[is p ";"]} {
            incr position
            continue
        }
        set where $position
        set result [statement]
        set kind [lindex $result 0]
        if {$kind eq "attribute"} {
            dict set attributes [lindex $result 1] [lindex $result 2]
        } elseif {$kind eq "complex"} {
            lappend complex [lrange $result 1 2]
            lappend lines $where
        } elseif {$kind eq "group"} {
            lappend groups [lindex $result 2]
        }
    }

    set group [dict create type $type names $names line [line $first] \
                   attributes $attributes complex $complex groups $groups]
    if {[string match *_template $type] && [llength $names]} {
        dict set templates [lindex $names 0] [dict merge $attributes [indices $complex $lines]]
    }
    set index [lsearch -index 0 $complex values]
    if {$index >= 0} {
        dict set group table [table $names $complex $lines [lindex $lines $index]]
    }
    return $group
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc liberty::numbers {text what where} {
    set numbers {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![string is double -strict $entry]} {
            fail $where "'$entry' in $what is not a number"
        }
        lappend numbers [expr {double($entry)}]
    }
    return $numbers
}

proc liberty::indices {complex lines} {
    set result [dict create]
    foreach item $complex where $lines {
        lassign $item name arguments
        if {$name in {index_1 index_2 index_3}} {
            if {[llength $arguments] != 1} {
                fail $where "$name must hold one quoted list"
            }
            set numbers [numbers [lindex $arguments 0] $name $where]
            foreach low [lrange $numbers 0 end-1] high [lrange $numbers 1 end] {
                if {$high <= $low} {
                    fail $where "$name is not increasing"
                }
            }
            dict set result $name $numbers
        }
    }
    return $result
}

# Own indices override those of the template.
proc liberty::table {names complex lines where} {
    variable templates

    set table [dict create]
    set own [indices $complex $lines]
    set template [lindex $names 0]
    if {[dict exists $templates $template]} {
        dict for {key value} [dict get $templates $template] {
            if {[string match variable_* $key] || [string match index_* $key]} {
                dict set table $key $value
            }
        }
    } elseif {$template ni {"" scalar} && ![dict exists $own index_1]} {
        fail $where "table uses unknown template $template"
    }
    set table [dict merge $table $own]

    set sizes {}
    foreach name {index_1 index_2 index_3} {
        if {![dict exists $table $name]} {
            break
        }
        lappend sizes [llength [dict get $table $name]]
    }
    set rows [lindex $complex [lsearch -index 0 $complex values] 1]
    switch -- [llength $sizes] {
        0 { set expected {1 1} }
        1 { set expected [list 1 [lindex $sizes 0]] }
        2 { set expected $sizes }
        3 { set expected [list [expr {[lindex $sizes 0] * [lindex $sizes 1]}] [lindex $sizes 2]] }
    }
    lassign $expected row_count row_size
    if {[llength $rows] != $row_count} {
        fail $where "values has [llength $rows] rows, the index wants $row_count"
    }
    set values {}
    set number 1
    foreach row $rows {
        set entries [numbers $row values $where]
        if {[llength $entries] != $row_size} {
            set axis [expr {[llength $sizes] == 1 ? "index_1" : "index_[llength $sizes]"}]
            fail $where "values row $number has [llength $entries] entries,\
                $axis has $row_size"
        }
        lappend values $entries
        incr number
    }
    dict set table values $values
    return $table
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

# Position of x on an index as {i t}, x = index(i) + t * step.
proc liberty::segment {index x axis} {
    set first [lindex $index 0]
    set last  [lindex $index end]
    if {$x < $first || $x > $last} {
        return -code error -errorcode {LIBERTY lookup} \
            "liberty: $axis [format %.6g $x] is outside $first to $last"
    }
    if {[llength $index] == 1} {
        return {0 0.0}
    }
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$x <= [lindex $index $i+1]} {
            break
        }
    }
    set low  [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($x - $low) / ($high - $low)}]]
}

proc liberty::axis {table number} {
    variable transition_variables
    variable capacitance_variables
    if {![dict exists $table variable_$number]} {
        return unknown
    }
    set variable [dict get $table variable_$number]
    if {$variable in $transition_variables} {
        return slew
    }
    if {$variable in $capacitance_variables} {
        return load
    }
    return $variable
}

# Bilinear in a 2-D table, linear in a 1-D one. Points outside the index
# range are errors, never extrapolated.
proc liberty::lookup {table slew load} {
    if {![dict exists $table values]} {
        return -code error -errorcode {LIBERTY lookup} "liberty: not a table"
    }
    if {![dict exists $table index_1]} {
        return [lindex [dict get $table values] 0 0]
    }
    if {[dict exists $table index_3]} {
        return -code error -errorcode {LIBERTY lookup} \
            "liberty: three-dimensional tables are not supported"
    }
    set axes [list [axis $table 1]]
    if {[lindex $axes 0] eq "unknown"} {
        lset axes 0 slew
    }

    if {![dict exists $table index_2]} {
        set axis [lindex $axes 0]
        if {$axis ni {slew load}} {
            return -code error -errorcode {LIBERTY lookup} \
                "liberty: table is indexed by $axis, not by slew or load"
        }
    } else {
        set second [axis $table 2]
        if {$second eq "unknown"} {
            set second [expr {[lindex $axes 0] eq "load" ? "slew" : "load"}]
        }
        lappend axes $second
        if {$axes ni {{slew load} {load slew}}} {
            return -code error -errorcode {LIBERTY lookup} \
                "liberty: table is indexed by [join $axes { and }], not by slew and load"
        }
    }
    return [interpolate $table $axes [dict create slew $slew load $load]]
}

# Constraint tables are indexed by the transitions of the constrained pin
# and of the related pin, in either order, or by one of them alone.
proc liberty::constraint_lookup {table constrained related} {
    variable constraint_variables
    if {![dict exists $table values]} {
        return -code error -errorcode {LIBERTY lookup} "liberty: not a table"
    }
    if {![dict exists $table index_1]} {
        return [lindex [dict get $table values] 0 0]
    }
    if {[dict exists $table index_3]} {
        return -code error -errorcode {LIBERTY lookup} \
            "liberty: three-dimensional tables are not supported"
    }
    set axes {}
    foreach number {1 2} {
        if {![dict exists $table index_$number]} {
            break
        }
        if {![dict exists $table variable_$number]} {
            return -code error -errorcode {LIBERTY lookup} \
                "liberty: constraint table names no variable_$number"
        }
        set variable [dict get $table variable_$number]
        if {$variable ni $constraint_variables} {
            return -code error -errorcode {LIBERTY lookup} \
                "liberty: constraint table is indexed by $variable, not by pin transitions"
        }
        if {$variable in $axes} {
            return -code error -errorcode {LIBERTY lookup} \
                "liberty: constraint table is indexed twice by $variable"
        }
        lappend axes $variable
    }
    return [interpolate $table $axes [dict create \
        constrained_pin_transition $constrained related_pin_transition $related]]
}

# Axes names the variable of index_1 and, for a 2-D table, of index_2;
# point holds a value for each.
proc liberty::interpolate {table axes point} {
    set values [dict get $table values]
    set first [lindex $axes 0]
    lassign [segment [dict get $table index_1] [dict get $point $first] \
                 "index_1 ($first)"] i t
    if {[llength $axes] == 1} {
        set row [lindex $values 0]
        set low [lindex $row $i]
        set high [lindex $row [expr {min($i + 1, [llength $row] - 1)}]]
        return [expr {$low + $t * ($high - $low)}]
    }

    set second [lindex $axes 1]
    lassign [segment [dict get $table index_2] [dict get $point $second] \
                 "index_2 ($second)"] j u
    set last_i [expr {min($i + 1, [llength $values] - 1)}]
    set last_j [expr {min($j + 1, [llength [lindex $values 0]] - 1)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $last_j]
    set v10 [lindex $values $last_i $j]
    set v11 [lindex $values $last_i $last_j]
    return [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01
                  + $t * (1 - $u) * $v10 + $t * $u * $v11}]
}

# Largest value of one table over several groups of an arc, for example
# the timing groups that differ only in their when condition.
proc liberty::largest {groups key slew load} {
    return [greatest $groups $key liberty::lookup $slew $load]
}

# Largest constraint over several groups, the one that binds hardest.
proc liberty::constraint {groups key constrained related} {
    return [greatest $groups $key liberty::constraint_lookup $constrained $related]
}

proc liberty::greatest {groups key command first second} {
    set largest ""
    foreach group $groups {
        if {![dict exists $group $key]} {
            continue
        }
        set value [$command [dict get $group $key] $first $second]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        return -code error -errorcode {LIBERTY lookup} "liberty: no group has a $key table"
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Library queries
# ----------------------------------------------------------------------------

proc liberty::label {group} {
    return "[dict get $group type] [join [dict get $group names] {, }]"
}

proc liberty::attribute {group name args} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    return -code error -errorcode {LIBERTY attribute} \
        "liberty: [label $group] has no attribute $name"
}

proc liberty::complex {group name} {
    set index [lsearch -index 0 [dict get $group complex] $name]
    if {$index < 0} {
        return -code error -errorcode {LIBERTY attribute} \
            "liberty: [label $group] has no attribute $name"
    }
    return [lindex [dict get $group complex] $index 1]
}

proc liberty::children {group type} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc liberty::units {library} {
    set units [dict create]
    foreach {key name} {
        time time_unit  voltage voltage_unit  current current_unit
        leakage_power leakage_power_unit
    } {
        if {[dict exists $library attributes $name]} {
            dict set units $key [dict get $library attributes $name]
        }
    }
    if {![catch {complex $library capacitive_load_unit} arguments]} {
        dict set units capacitance [join $arguments ""]
    }
    return $units
}

# Factor from the library's unit to seconds, volts, amperes, watts, farads,
# or joules for energy (capacitance unit times voltage unit squared).
proc liberty::scale {library quantity} {
    if {$quantity eq "energy"} {
        return [expr {[scale $library capacitance] * [scale $library voltage] ** 2}]
    }
    set base [dict get {time s voltage V current A leakage_power W capacitance F} $quantity]
    set units [units $library]
    if {![dict exists $units $quantity]} {
        return -code error -errorcode {LIBERTY attribute} \
            "liberty: [dict get $library path]: no unit for $quantity"
    }
    set unit [dict get $units $quantity]
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3}
    if {![regexp -nocase "^(\[0-9\]+(?:\\.\[0-9\]*)?(?:e\[+-\]?\[0-9\]+)?)(\[fpnumk\]?)$base\$" $unit \
              -> number prefix]} {
        return -code error -errorcode {LIBERTY attribute} \
            "liberty: [dict get $library path]: '$unit' is not a $quantity unit"
    }
    return [expr {$number * [dict get $prefixes [string tolower $prefix]]}]
}

proc liberty::nominal {library} {
    return [dict create voltage [attribute $library nom_voltage] \
                temperature [attribute $library nom_temperature]]
}

proc liberty::cells {library} {
    set names {}
    foreach cell [children $library cell] {
        lappend names [lindex [dict get $cell names] 0]
    }
    return $names
}

proc liberty::cell {library name} {
    foreach cell [children $library cell] {
        if {[lindex [dict get $cell names] 0] eq $name} {
            return $cell
        }
    }
    return -code error -errorcode {LIBERTY cell} \
        "liberty: [dict get $library path]: no cell $name"
}

proc liberty::area {cell} {
    return [attribute $cell area]
}

proc liberty::cell_leakage {cell} {
    return [attribute $cell cell_leakage_power]
}

# Leakage states as {when value} pairs, when empty for an unconditional group.
proc liberty::leakage_states {cell} {
    set states {}
    foreach group [children $cell leakage_power] {
        lappend states [list [attribute $group when ""] [attribute $group value]]
    }
    return $states
}

proc liberty::pins {cell} {
    set names {}
    foreach pin [children $cell pin] {
        lappend names {*}[dict get $pin names]
    }
    return $names
}

proc liberty::pg_pins {cell} {
    set result [dict create]
    foreach pin [children $cell pg_pin] {
        foreach name [dict get $pin names] {
            dict set result $name [attribute $pin pg_type ""]
        }
    }
    return $result
}

proc liberty::pin {cell name} {
    foreach pin [children $cell pin] {
        if {$name in [dict get $pin names]} {
            return $pin
        }
    }
    return -code error -errorcode {LIBERTY pin} \
        "liberty: [label $cell] has no pin $name"
}

# Liberty lets rise_capacitance and fall_capacitance default to capacitance.
proc liberty::capacitance {pin edge} {
    if {[dict exists $pin attributes ${edge}_capacitance]} {
        return [dict get $pin attributes ${edge}_capacitance]
    }
    return [attribute $pin capacitance]
}

proc liberty::arcs {pin type keys tables related} {
    set result {}
    foreach group [children $pin $type] {
        set arc [dict create]
        foreach key $keys {
            dict set arc $key [attribute $group $key ""]
        }
        if {$related ne "" && $related ni [dict get $arc related_pin]} {
            continue
        }
        foreach child [dict get $group groups] {
            set kind [dict get $child type]
            if {$kind in $tables && [dict exists $child table]} {
                dict set arc $kind [dict get $child table]
            }
        }
        lappend result $arc
    }
    return $result
}

# With types given, only timing groups of those timing_types. A group
# without timing_type is combinational.
proc liberty::timings {cell pin {related ""} {types {}}} {
    variable timing_types
    set result {}
    foreach arc [arcs [liberty::pin $cell $pin] timing \
                     {related_pin timing_sense timing_type when} \
                     {cell_rise rise_transition cell_fall fall_transition
                         rise_constraint fall_constraint} $related] {
        set type [dict get $arc timing_type]
        if {$type eq ""} {
            set type combinational
        }
        if {$type ni $timing_types} {
            return -code error -errorcode {LIBERTY attribute} \
                "liberty: [label $cell], pin $pin: timing_type '$type'\
                is not a Liberty timing type"
        }
        if {[llength $types] == 0 || $type in $types} {
            lappend result $arc
        }
    }
    return $result
}

# As timings, for arcs that must be there: none found is an error.
proc liberty::required_timings {cell pin related types} {
    set result [timings $cell $pin $related $types]
    if {[llength $result] == 0} {
        return -code error -errorcode {LIBERTY arc} \
            "liberty: [label $cell] has no [join $types { or }] timing group\
            on pin $pin related to $related"
    }
    return $result
}

proc liberty::powers {cell pin {related ""}} {
    return [arcs [liberty::pin $cell $pin] internal_power \
                {related_pin when} {rise_power fall_power} $related]
}

# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

# The ff group of a cell in the shape of a card's flipflop: state,
# state_n and groups, which holds clocked_on, next_state and, where
# given, clear and preset.
proc liberty::flipflop {cell} {
    set found [children $cell ff]
    if {[llength $found] != 1} {
        return -code error -errorcode {LIBERTY storage} \
            "liberty: [label $cell] has [llength $found] ff groups, not one"
    }
    set group [lindex $found 0]
    set names [dict get $group names]
    if {[llength $names] != 2 || "" in $names} {
        return -code error -errorcode {LIBERTY storage} \
            "liberty: [label $cell]: ff ([join $names {, }]) does not name two states"
    }
    set groups [dict create]
    foreach key {clocked_on next_state clear preset} {
        set expression [attribute $group $key ""]
        if {$expression ne ""} {
            dict set groups $key $expression
        }
    }
    foreach key {clocked_on next_state} {
        if {![dict exists $groups $key]} {
            return -code error -errorcode {LIBERTY storage} \
                "liberty: [label $cell]: ff group has no $key"
        }
    }
    return [dict create state [lindex $names 0] state_n [lindex $names 1] groups $groups]
}

# A pin and the level at which an expression of one pin is true:
# "CLK" is {CLK 1}, "!RESET_B" is {RESET_B 0}.
proc liberty::literal {expression what} {
    if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $expression -> pin]} {
        return [list $pin 0]
    }
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $expression -> pin]} {
        return [list $pin 1]
    }
    return -code error -errorcode {LIBERTY storage} \
        "liberty: $what '$expression' is not one pin or its inverse"
}

# Clock, data and asynchronous pins of a flipflop. The clock level is 1
# for a rising edge. Each asynchronous entry holds its key, pin, the level
# that asserts it, and the state it forces.
proc liberty::storage {flipflop} {
    set groups [dict get $flipflop groups]
    lassign [literal [dict get $groups clocked_on] clocked_on] clock level
    set result [dict create state [dict get $flipflop state] \
                    state_n [dict get $flipflop state_n] \
                    clock $clock clock_level $level \
                    next_state [dict get $groups next_state] asynchronous {}]
    if {[dict exists $groups clear] && [dict exists $groups preset]} {
        return -code error -errorcode {LIBERTY storage} \
            "liberty: a flipflop with both clear and preset is not supported"
    }
    set taken [list $clock]
    foreach key {clear preset} {
        if {![dict exists $groups $key]} {
            continue
        }
        lassign [literal [dict get $groups $key] $key] pin active
        if {$pin in $taken} {
            return -code error -errorcode {LIBERTY storage} \
                "liberty: $key pin $pin is also the clock"
        }
        lappend taken $pin
        dict lappend result asynchronous [dict create key $key pin $pin active $active \
                                              value [expr {$key eq "preset"}]]
    }
    set data {}
    foreach pin [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} \
                                    [dict get $groups next_state]]] {
        if {$pin in $taken} {
            return -code error -errorcode {LIBERTY storage} \
                "liberty: next_state '[dict get $groups next_state]' names\
                $pin, which is the clock or asynchronous"
        }
        lappend data $pin
    }
    if {![llength $data]} {
        return -code error -errorcode {LIBERTY storage} \
            "liberty: next_state '[dict get $groups next_state]' names no pin"
    }
    dict set result data $data
    return $result
}

# First difference between two flipflops, or "" when the states have the
# same names and each expression the same truth table.
proc liberty::flipflop_difference {expected found} {
    foreach key {state state_n} {
        if {[dict get $found $key] ne [dict get $expected $key]} {
            return "$key is [dict get $found $key], not [dict get $expected $key]"
        }
    }
    foreach key {clocked_on next_state clear preset} {
        set pair {}
        foreach flipflop [list $expected $found] {
            if {[dict exists $flipflop groups $key]} {
                lappend pair [dict get $flipflop groups $key]
            } else {
                lappend pair ""
            }
        }
        lassign $pair want have
        if {$want eq "" && $have eq ""} {
            continue
        }
        set text "$key is '$have', not '$want'"
        if {$want eq "" || $have eq ""} {
            return $text
        }
        set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} "$want $have"]]
        for {set code 0} {$code < (1 << [llength $names])} {incr code} {
            set values [dict create]
            foreach name $names bit [split [format %0*b [llength $names] $code] ""] {
                dict set values $name $bit
            }
            if {[evaluate $want $values] != [evaluate $have $values]} {
                return $text
            }
        }
    }
    return ""
}

# Timing checks of a flipflop, one dict each: kind (setup, hold, recovery,
# removal or width), pin, related, timing_type, table and edge. The edge
# is that of the constrained pin, or for a width the level of the pulse.
# Recovery and removal are taken where the asynchronous pin is released.
proc liberty::checks {flipflop} {
    set storage [storage $flipflop]
    set clock [dict get $storage clock]
    set suffix [expr {[dict get $storage clock_level] ? "rising" : "falling"}]
    set checks {}
    foreach pin [dict get $storage data] {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                lappend checks [dict create kind $kind pin $pin related $clock \
                                    timing_type ${kind}_$suffix \
                                    table ${edge}_constraint edge $edge]
            }
        }
    }
    foreach entry [dict get $storage asynchronous] {
        set pin [dict get $entry pin]
        set release [expr {[dict get $entry active] ? "fall" : "rise"}]
        foreach kind {recovery removal} {
            lappend checks [dict create kind $kind pin $pin related $clock \
                                timing_type ${kind}_$suffix \
                                table ${release}_constraint edge $release]
        }
    }
    foreach level {high low} table {rise_constraint fall_constraint} {
        lappend checks [dict create kind width pin $clock related $clock \
                            timing_type min_pulse_width table $table edge $level]
    }
    foreach entry [dict get $storage asynchronous] {
        set pin [dict get $entry pin]
        if {[dict get $entry active]} {
            set level high
            set table rise_constraint
        } else {
            set level low
            set table fall_constraint
        }
        lappend checks [dict create kind width pin $pin related $pin \
                            timing_type min_pulse_width table $table edge $level]
    }
    return $checks
}

# ----------------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------------

# Liberty precedence is ! then ^ then & then |, which Tcl's ! ^ && || keep.
# Two operands side by side are an AND, as in the Liberty syntax.
proc liberty::evaluate {expression values} {
    set tcl ""
    set previous operator
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                return -code error -errorcode {LIBERTY expression} \
                    "liberty: expression '$expression' names $token, which has no value"
            }
            set kind operand
            set token [expr {[dict get $values $token] ? 1 : 0}]
        } elseif {$token in {0 1}} {
            set kind operand
        } elseif {$token eq "("} {
            set kind open
        } elseif {$token eq ")"} {
            set kind close
        } elseif {$token eq "!"} {
            set kind unary
        } elseif {$token in {& * | + ^}} {
            set kind operator
            set token [string map {& && * && | || + ||} $token]
        } else {
            return -code error -errorcode {LIBERTY expression} \
                "liberty: expression '$expression' uses '$token'"
        }
        if {$previous in {operand close} && $kind in {operand open unary}} {
            append tcl " && "
        }
        append tcl $token
        set previous $kind
    }
    if {[catch {expr "!!($tcl)"} result]} {
        return -code error -errorcode {LIBERTY expression} \
            "liberty: expression '$expression' is malformed"
    }
    return $result
}
