# ============================================================================
# card.tcl    cell card reader
# ============================================================================

namespace eval card {
    variable directions {input output inout power ground}
}

# Evaluate a card in a safe interpreter that knows only the card commands,
# so a typo in a card fails loudly instead of running as Tcl.
proc card::read {path} {
    if {![file readable $path]} {
        error "card: no readable file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        if {$command ni {rename if expr list set lindex llength}} {
            $interp hide $command
        }
    }
    set ::card::current [dict create path $path pins {} functions {} peers {} \
                             peer_pins {} composites {} flipflop {} domino {}]
    foreach command {cell sites pin function peer composite note flipflop domino} {
        $interp alias $command ::card::command_$command
    }
    set status [catch {$interp eval $text} message]
    interp delete $interp
    if {$status} {
        error "card: $path: $message"
    }

    set card $::card::current
    foreach key {name summary sites} {
        if {![dict exists $card $key]} {
            error "card: $path: no '$key' given"
        }
    }
    if {[llength [dict get $card pins]] == 0} {
        error "card: $path: no pins"
    }
    set states [states $card]
    dict for {output expression} [dict get $card functions] {
        if {[catch {parenthesize $expression} message]} {
            error "card: $path: $message"
        }
        if {![dict exists [dict get $card pins] $output]} {
            error "card: $path: function of unknown pin $output"
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
            if {![dict exists [dict get $card pins] $name] && $name ni $states} {
                error "card: $path: function of $output names unknown pin $name"
            }
        }
    }
    if {[dict size [dict get $card flipflop]]} {
        check_flipflop $card
    }
    if {[dict size [dict get $card domino]]} {
        check_domino $card
    }
    dict for {peer map} [dict get $card peer_pins] {
        dict for {pin name} $map {
            if {![dict exists [dict get $card pins] $pin]} {
                error "card: $path: peer $peer maps $pin, which is not a pin of the card"
            }
        }
        set images [dict create]
        foreach pin [dict keys [dict get $card pins]] {
            set image [peer_pin $card $peer $pin]
            if {[dict exists $images $image]} {
                error "card: $path: peer $peer takes both [dict get $images $image]\
                    and $pin to its pin $image"
            }
            dict set images $image $pin
        }
    }
    return $card
}

proc card::command_cell {name summary} {
    dict set ::card::current name $name
    dict set ::card::current summary $summary
}

proc card::command_sites {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sites must be a positive integer, not '$count'"
    }
    dict set ::card::current sites $count
}

proc card::command_pin {name direction} {
    variable directions
    if {$direction ni $directions} {
        error "pin $name: direction '$direction' is not one of $directions"
    }
    if {[dict exists $::card::current pins $name]} {
        error "pin $name given twice"
    }
    dict set ::card::current pins $name $direction
}

# Functions use the Liberty operators ! & | ^ and parentheses.
proc card::command_function {output expression} {
    if {![regexp {^[A-Za-z0-9_ !&|^()]+$} $expression]} {
        error "function of $output: '$expression' uses an operator outside ! & | ^ ( )"
    }
    dict set ::card::current functions $output $expression
}

# Words PIN=PEER_PIN map a pin of the card to a pin of another name on
# every peer of the same command. Other pins keep their names.
proc card::command_peer {args} {
    set names {}
    set map [dict create]
    foreach word $args {
        if {[string first = $word] < 0} {
            lappend names $word
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$} $word -> pin name]} {
            error "peer: '$word' is not PIN=PEER_PIN"
        }
        if {[dict exists $map $pin]} {
            error "peer: pin $pin is mapped twice"
        }
        dict set map $pin $name
    }
    if {![llength $names]} {
        error "peer names no kit cell"
    }
    foreach name $names {
        if {$name in [dict get $::card::current peers]} {
            error "peer $name given twice"
        }
        dict lappend ::card::current peers $name
        dict set ::card::current peer_pins $name $map
    }
}

# Kit cells wired to the same function
proc card::command_composite {name args} {
    if {![llength $args]} {
        error "composite $name names no kit cell"
    }
    if {[dict exists $::card::current composites $name]} {
        error "composite $name given twice"
    }
    dict set ::card::current composites $name $args
}

proc card::command_note {text} {
    dict lappend ::card::current notes $text
}

# Storage of an edge-triggered cell, as Liberty's ff group:
#   flipflop IQ IQN clocked_on CLK next_state D clear "!RESET_B"
# The keys are clocked_on and next_state, with clear and preset optional.
proc card::command_flipflop {state state_n args} {
    if {[dict size [dict get $::card::current flipflop]]} {
        error "flipflop given twice"
    }
    foreach name [list $state $state_n] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "flipflop: state name '$name' is not a name"
        }
    }
    if {$state eq $state_n} {
        error "flipflop: both states are named $state"
    }
    if {[llength $args] % 2} {
        error "flipflop: '$args' is not a list of keys and expressions"
    }
    set groups [dict create]
    foreach {key expression} $args {
        if {$key ni {clocked_on next_state clear preset}} {
            error "flipflop: unknown key '$key'"
        }
        if {[dict exists $groups $key]} {
            error "flipflop: key $key given twice"
        }
        if {![regexp {^[A-Za-z0-9_ !&|^()]+$} $expression]} {
            error "flipflop: $key '$expression' uses an operator outside ! & | ^ ( )"
        }
        dict set groups $key $expression
    }
    foreach key {clocked_on next_state} {
        if {![dict exists $groups $key]} {
            error "flipflop: no $key given"
        }
    }
    dict set ::card::current flipflop \
        [dict create state $state state_n $state_n groups $groups]
}

# A precharged cell, as its clock pin and dynamic node:
#   domino CLK dyn
# The node precharges while the clock is low and evaluates while it is
# high, so the data inputs may only rise while the clock is high.
proc card::command_domino {clock node} {
    if {[dict size [dict get $::card::current domino]]} {
        error "domino given twice"
    }
    foreach name [list $clock $node] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "domino: '$name' is not a name"
        }
    }
    dict set ::card::current domino [dict create clock $clock node $node]
}

# A domino clock is an input that every function needs high, and a
# domino cell stores nothing else.
proc card::check_domino {card} {
    set path [dict get $card path]
    set clock [dict get $card domino clock]
    if {[is_sequential $card]} {
        error "card: $path: a domino cell cannot be a flipflop too"
    }
    if {$clock ni [pins $card input]} {
        error "card: $path: domino clock $clock is not an input pin"
    }
    dict for {output expression} [dict get $card functions] {
        foreach vector [vectors [pins $card input]] {
            if {![dict get $vector $clock] && [evaluate $expression $vector]} {
                error "card: $path: $output is high with $clock low, which a domino cell cannot give"
            }
        }
    }
}

# Value, 0 or 1, of a card function under a vector of pin values.
proc card::evaluate {expression vector} {
    set tcl [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [parenthesize $expression] {[dict get $vector &]}]
    return [expr [subst -nobackslashes $tcl]]
}

proc card::is_domino {card} {
    return [expr {[dict exists $card domino] && [dict size [dict get $card domino]] > 0}]
}

# Every flipflop expression parses and names input pins only.
proc card::check_flipflop {card} {
    set path [dict get $card path]
    set inputs [pins $card input]
    dict for {key expression} [dict get $card flipflop groups] {
        if {[catch {parenthesize $expression} message]} {
            error "card: $path: flipflop $key: $message"
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
            if {$name ni $inputs} {
                error "card: $path: flipflop $key names $name, which is not an input pin"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Pin queries
# ----------------------------------------------------------------------------

proc card::pins {card directions} {
    set names {}
    dict for {name direction} [dict get $card pins] {
        if {$direction in $directions} {
            lappend names $name
        }
    }
    return $names
}

# State names of a sequential card, none for a combinational one
proc card::states {card} {
    if {![dict exists $card flipflop] || ![dict size [dict get $card flipflop]]} {
        return {}
    }
    return [list [dict get $card flipflop state] [dict get $card flipflop state_n]]
}

proc card::is_sequential {card} {
    return [expr {[llength [states $card]] > 0}]
}

# One flipflop expression, or "" when the card does not give it
proc card::flipflop_group {card key} {
    if {![card::is_sequential $card] || ![dict exists $card flipflop groups $key]} {
        return ""
    }
    return [dict get $card flipflop groups $key]
}

# Name of a pin of the card on one of its peers
proc card::peer_pin {card peer pin} {
    if {[dict exists $card peer_pins $peer $pin]} {
        return [dict get $card peer_pins $peer $pin]
    }
    return $pin
}

# Every assignment of 0 and 1 to the names, first name most significant.
proc card::vectors {names} {
    set count [llength $names]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $names $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# ----------------------------------------------------------------------------
# Function text
# ----------------------------------------------------------------------------

# Fully parenthesised form of a card function, so that languages with
# another operator order (Verilog binds & before ^) read it as Liberty
# does: ! before ^ before & before |.
proc card::parenthesize {expression} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $expression]
    set position 0
    set result [parse_or $tokens position $expression]
    if {$position != [llength $tokens]} {
        error "card: function '$expression' has '[lindex $tokens $position]' where it should end"
    }
    return $result
}

proc card::parse_binary {tokens positionName expression operator next} {
    upvar 1 $positionName position
    set left [$next $tokens position $expression]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        set right [$next $tokens position $expression]
        set left "($left $operator $right)"
    }
    return $left
}

proc card::parse_or {tokens positionName expression} {
    upvar 1 $positionName position
    return [parse_binary $tokens position $expression | card::parse_and]
}

proc card::parse_and {tokens positionName expression} {
    upvar 1 $positionName position
    return [parse_binary $tokens position $expression & card::parse_xor]
}

proc card::parse_xor {tokens positionName expression} {
    upvar 1 $positionName position
    return [parse_binary $tokens position $expression ^ card::parse_unary]
}

proc card::parse_unary {tokens positionName expression} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return "![parse_unary $tokens position $expression]"
    }
    if {$token eq "("} {
        set inner [parse_or $tokens position $expression]
        if {[lindex $tokens $position] ne ")"} {
            error "card: function '$expression' has an unclosed parenthesis"
        }
        incr position
        return $inner
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        return $token
    }
    if {$token eq ""} {
        error "card: function '$expression' ends early"
    }
    error "card: function '$expression' has '$token' where a pin should be"
}
