# ============================================================================
# qcrit.tcl    critical charge of each storage node, lone cells
# ============================================================================
#
# Run by signoff as: tclsh benches/qcrit.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches seu.tcl]

namespace eval qcrit {
    # geometric bisection, final bracket 1000^(1/256) = 1.027
    variable low_fc      1.0
    variable high_fc     1000.0
    variable steps       8

    # CLK rises once at edge and, for a slave strike, falls one hold time
    # later. The strike lands one hold time into the holding phase, and the
    # run ends after a further 3 ns.
    variable edge        0.3
    variable transition  0.05
    variable hold        1.0
    variable after       3.0

    # a level must be within this share of its rail
    variable settled     0.1

    # datasheet load on every output
    variable load_ff     [lindex [char::datasheet_point ps fF] 1]

    # storage nodes of fuv_dfrbp_1 by holding phase
    variable flop_nodes  {high {m m_n mfb} low {s s_n sfb}}
    variable values      {0 1}

    # kit flip-flop
    variable kit         sg13g2_dfrbp_1
}

# ----------------------------------------------------------------------------
# Netlist topology
# ----------------------------------------------------------------------------

# Transistors of one subcircuit as {type drain gate source} lists, type n
# or p, from the kit's sg13_lv device names.
proc qcrit::transistors {lines} {
    set devices {}
    foreach line [lrange $lines 1 end-1] {
        if {[string match {[*+]*} $line] || ![regexp -nocase {^[xm]} $line]} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[llength $words] < 6} {
            error "qcrit: cannot read the device line '$line'"
        }
        lassign $words - drain gate source bulk model
        switch -- $model {
            sg13_lv_nmos {lappend devices [list n $drain $gate $source]}
            sg13_lv_pmos {lappend devices [list p $drain $gate $source]}
            default      {error "qcrit: unknown device model $model in '$line'"}
        }
    }
    return $devices
}

# Outputs of the static inverters whose input is net.
proc qcrit::inverted {devices net} {
    set outputs {}
    foreach {type rail} {n VSS p VDD} {
        set found {}
        foreach device $devices {
            lassign $device kind drain gate source
            if {$kind eq $type && $gate eq $net} {
                if {$source eq $rail && $drain ne $rail} {
                    lappend found $drain
                } elseif {$drain eq $rail && $source ne $rail} {
                    lappend found $source
                }
            }
        }
        set sides($type) [lsort -unique $found]
    }
    foreach output $sides(n) {
        if {$output in $sides(p)} {
            lappend outputs $output
        }
    }
    return $outputs
}

proc qcrit::only {items what} {
    if {[llength $items] != 1} {
        error "qcrit: [llength $items] candidates for $what ([join $items {, }]), not one"
    }
    return [lindex $items 0]
}

# Transmission gates as sorted net pairs, for an n gate on gate_n and a p
# gate on gate_p between the same two nets.
proc qcrit::pass_gates {devices gate_n gate_p} {
    set pairs {}
    foreach first $devices {
        lassign $first kind drain gate source
        if {$kind ne "n" || $gate ne $gate_n} {
            continue
        }
        set pair [lsort [list $drain $source]]
        foreach second $devices {
            lassign $second other other_drain other_gate other_source
            if {$other eq "p" && $other_gate eq $gate_p
                && [lsort [list $other_drain $other_source]] eq $pair} {
                lappend pairs $pair
            }
        }
    }
    return [lsort -unique $pairs]
}

# True when a device gated by from reaches onto through a clocked device,
# which is how a latch's feedback stack drives its node.
proc qcrit::feeds_back {devices from onto clocks} {
    foreach first $devices {
        lassign $first - drain gate source
        if {$gate ne $from} {
            continue
        }
        foreach middle [list $drain $source] {
            if {$middle eq $onto} {
                continue
            }
            foreach second $devices {
                lassign $second - other_drain other_gate other_source
                if {$other_gate in $clocks
                    && [lsort [list $other_drain $other_source]] eq [lsort [list $middle $onto]]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# True when some device gated by input has a channel end on net.
proc qcrit::drives {devices input net} {
    foreach device $devices {
        lassign $device - drain gate source
        if {$gate eq $input && $net in [list $drain $source]} {
            return 1
        }
    }
    return 0
}

# The four latch nodes of the kit flip-flop, found from its transistors as
# a dict with keys master, master_n, slave and slave_n.
#
# The clock inverters give clkneg and clkpos. The master's input pass gate
# is open while CLK is low and the slave's while CLK is high. The master
# node is the side of the input gate whose inverter drives the slave gate,
# and master_n is that inverter's output. The slave node is the other side
# of the slave gate, and slave_n is the net that a gate on the slave node
# drives and that feeds back onto it through a clocked stack.
proc qcrit::kit_nodes {text cell} {
    set devices [transistors [seu::subckt $text $cell]]
    set clock_n [only [inverted $devices CLK] "the inverted clock of $cell"]
    set clock_p [only [inverted $devices $clock_n] "the buffered clock of $cell"]
    set clocks  [list $clock_n $clock_p]

    set input_gate [only [pass_gates $devices $clock_n $clock_p] "the master's input gate of $cell"]
    set slave_gate [only [pass_gates $devices $clock_p $clock_n] "the slave's input gate of $cell"]

    set masters {}
    foreach side $input_gate {
        foreach output [inverted $devices $side] {
            if {$output in $slave_gate} {
                lappend masters [list $side $output]
            }
        }
    }
    lassign [only $masters "the master latch of $cell"] master master_n
    set slave [lindex [lsearch -inline -all -not -exact $slave_gate $master_n] 0]

    set complements {}
    foreach device $devices {
        lassign $device - drain gate source
        foreach net [list $drain $source] {
            if {$net ni [list VDD VSS $slave {*}$clocks] && [drives $devices $slave $net]
                && [feeds_back $devices $net $slave $clocks]} {
                lappend complements $net
            }
        }
    }
    set slave_n [only [lsort -unique $complements] "the slave's complement node of $cell"]

    if {![feeds_back $devices $master_n $master $clocks]} {
        error "qcrit: $master_n does not feed back onto $master in $cell"
    }
    return [dict create master $master master_n $master_n slave $slave slave_n $slave_n]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Every case as a dict of cell, node, role, value and phase: the two
# flip-flops' latch nodes, then the filter's C-element node.
proc qcrit::cases {text} {
    variable flop_nodes
    variable values
    variable kit
    set cases {}
    foreach value $values {
        dict for {phase nodes} $flop_nodes {
            foreach node $nodes {
                lappend cases [dict create cell fuv_dfrbp_1 node $node role $node \
                                   value $value phase $phase]
            }
        }
    }
    set found [kit_nodes $text $kit]
    foreach value $values {
        foreach {role phase} {master high master_n high slave low slave_n low} {
            lappend cases [dict create cell $kit node [dict get $found $role] role $role \
                               value $value phase $phase]
        }
    }
    foreach value $values {
        lappend cases [dict create cell fuv_tfilt_1 node guard role guard \
                           value $value phase steady]
    }
    return $cases
}

proc qcrit::describe {case} {
    dict with case {
        set held [dict get {high "CLK high" low "CLK low" steady "A steady"} $phase]
        set name [expr {$node eq $role ? $node : "$node ($role)"}]
        return "$cell $name, stored $value, $held"
    }
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc qcrit::strike_time {phase} {
    variable edge
    variable transition
    variable hold
    switch -- $phase {
        high    {return [expr {$edge + $transition + $hold}]}
        low     {return [expr {$edge + 2 * ($transition + $hold)}]}
        steady  {return [expr {$edge + $transition + $hold}]}
        default {error "qcrit: no holding phase $phase"}
    }
}

proc qcrit::stop_time {phase} {
    variable after
    return [expr {[strike_time $phase] + $after}]
}

# Sources of a lone cell. CLK rises into the master's holding phase and,
# for the slave, falls again into its own.
proc qcrit::sources {cell value phase} {
    variable edge
    variable transition
    variable hold
    set level [expr {$value ? "{vdd}" : 0}]
    set lines [list "Vdd   VDD     0 {vdd}" "Vss   VSS     0 0"]
    if {$cell eq "fuv_tfilt_1"} {
        lappend lines "Va    A       0 $level"
        return $lines
    }
    set rise [expr {$edge + $transition}]
    set points [format "0 0 %gn 0 %gn {vdd}" $edge $rise]
    if {$phase eq "low"} {
        set fall [expr {$rise + $hold}]
        append points [format " %gn {vdd} %gn 0" $fall [expr {$fall + $transition}]]
    }
    lappend lines "Vclk  CLK     0 PWL($points)" "Vrst  RESET_B 0 {vdd}" "Vd    D       0 $level"
    return $lines
}

# The cell's instance, its pins in the order of its .subckt line.
proc qcrit::instance {text cell model} {
    set header [lindex [seu::subckt $text $cell] 0]
    set pins [lrange [regsub -all {\s+} [string trim $header] " "] 2 end]
    foreach pin $pins {
        if {$pin ni {Q Q_N CLK D RESET_B A Y VDD VSS}} {
            error "qcrit: $cell has an unknown pin $pin"
        }
    }
    return "Xdut [join $pins { }] $model"
}

proc qcrit::loads {cell} {
    variable load_ff
    set outputs [expr {$cell eq "fuv_tfilt_1" ? {Y} : {Q Q_N}}]
    return [lmap output $outputs {format "C%-5s %-7s 0 %gf" $output $output $load_ff}]
}

# A lone cell, or its struck copy given as struck, run to the end of the
# phase with the given measures, each a name and its meas arguments. The
# time step is the strike benches' own.
proc qcrit::lone_deck {title header netlist cell value phase measures {struck ""}} {
    set text [text::load $netlist "qcrit: cannot read netlist"]
    set lines [list "* $title" ".include $header" ".include $netlist" ""]
    set model $cell
    if {$struck ne ""} {
        lappend lines $struck ""
        set model ${cell}_struck
    }
    lappend lines {*}[sources $cell $value $phase] [instance $text $cell $model] \
        {*}[loads $cell] "" ".control" "set num_threads=1" \
        [format "tran 1p %gn 0 %gp" [stop_time $phase] $seu::max_step_ps]
    foreach {name measure} $measures {
        lappend lines "meas tran $name $measure"
    }
    foreach {name -} $measures {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Unstruck deck of one cell, value and phase, reading every node named
# ahead of the strike time and at the end of the run.
proc qcrit::level_deck {header netlist cell value phase nodes} {
    set before [format %.6gn [expr {[strike_time $phase] - [seu::before_ns]}]]
    set stop [format %.6gn [stop_time $phase]]
    set measures {}
    foreach node $nodes {
        lappend measures ${node}_before "find v(xdut.$node) at=$before" \
                         ${node}_end    "find v(xdut.$node) at=$stop"
    }
    return [lone_deck "qcrit levels of $cell, stored $value, phase $phase" \
                $header $netlist $cell $value $phase $measures]
}

# Struck deck of one case, with its node's level, at charge_fc. A latch node is read ahead of the
# strike and at the end of the run, and the filter's output Y ahead of the
# strike and at its extreme after it.
proc qcrit::strike_deck {header netlist case charge_fc} {
    set text [text::load $netlist "qcrit: cannot read netlist"]
    foreach key {cell node value phase level} {
        set $key [dict get $case $key]
    }
    set start [strike_time $phase]
    set before [format %.6gn [expr {$start - [seu::before_ns]}]]
    set stop [format %.6gn [stop_time $phase]]
    set measures [list node_before "find v(xdut.$node) at=$before"]
    if {$phase eq "steady"} {
        set extreme [expr {$value ? "min" : "max"}]
        lappend measures y_before "find v(Y) at=$before" \
                         y_extreme "$extreme v(Y) from=${start}n to=$stop"
    } else {
        lappend measures node_end "find v(xdut.$node) at=$stop"
    }
    return [lone_deck "qcrit [describe $case], [format %.6g $charge_fc] fC" \
                $header $netlist $cell $value $phase $measures \
                [seu::struck $text $cell $node $level $start $charge_fc]]
}

# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

# Level of a settled voltage, 0 or 1, or an error when it is within
# neither rail's share.
proc qcrit::level {voltage vdd what} {
    variable settled
    if {![string is double -strict $voltage]} {
        error "qcrit: $what is '$voltage', not a voltage"
    }
    if {abs($voltage) <= $settled * $vdd} {
        return 0
    }
    if {abs($voltage - $vdd) <= $settled * $vdd} {
        return 1
    }
    error "qcrit: $what is at $voltage V, at neither rail"
}

# Levels of every node from an unstruck run's output. A node must hold
# the same settled level ahead of the strike time and at the end.
proc qcrit::levels {output nodes vdd deck} {
    set figures [ngspice::figures $output]
    set levels [dict create]
    foreach node $nodes {
        set before [level [seu::figure $figures ${node}_before $deck] $vdd "$deck: $node before the strike"]
        set end    [level [seu::figure $figures ${node}_end $deck] $vdd "$deck: $node at the end"]
        if {$before != $end} {
            error "qcrit: $deck: $node moves from $before to $end with no strike"
        }
        dict set levels $node $before
    }
    return $levels
}

# Whether a struck run flipped its case. A latch node flips when it ends
# at the other rail. The filter's node flips when Y crosses half the
# supply.
proc qcrit::flipped {output case vdd deck} {
    set figures [ngspice::figures $output]
    set node [dict get $case node]
    set level [dict get $case level]
    set before [qcrit::level [seu::figure $figures node_before $deck] $vdd "$deck: $node before the strike"]
    if {$before != $level} {
        error "qcrit: $deck: $node is at level $before before the strike, not $level"
    }
    if {[dict get $case phase] eq "steady"} {
        set value [dict get $case value]
        set y [qcrit::level [seu::figure $figures y_before $deck] $vdd "$deck: Y before the strike"]
        if {$y != $value} {
            error "qcrit: $deck: Y is at level $y before the strike, not $value"
        }
        set extreme [seu::figure $figures y_extreme $deck]
        if {![string is double -strict $extreme]} {
            error "qcrit: $deck: the extreme of Y is '$extreme', not a voltage"
        }
        return [seu::flipped $value $extreme $vdd]
    }
    set end [qcrit::level [seu::figure $figures node_end $deck] $vdd "$deck: $node at the end"]
    return [expr {$end != $level}]
}

# Next charge between a held low and a flipped high, geometric.
proc qcrit::middle {low high} {
    return [expr {sqrt($low * $high)}]
}

# Least Qcrit over the results of one cell, each a dict with cell and
# qcrit_fc.
proc qcrit::least {results cell} {
    set least ""
    foreach result $results {
        if {[dict get $result cell] eq $cell} {
            set value [dict get $result qcrit_fc]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    if {$least eq ""} {
        error "qcrit: no result of $cell"
    }
    return $least
}

proc qcrit::ratio {numerator denominator} {
    if {![string is double -strict $denominator] || $denominator <= 0} {
        error "qcrit: cannot divide by '$denominator'"
    }
    return [expr {$numerator / $denominator}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

namespace eval qcrit {
    # per case: the case with its level, and the trials so far
    variable searches [dict create]
}

proc qcrit::trial_job {key charge_fc} {
    variable searches
    set search [dict get $searches $key]
    set index [llength [dict get $search trials]]
    set folder [file join [dict get $search folder] [format "%02d_%.4gfC" $index $charge_fc]]
    file mkdir $folder
    text::save [file join $folder strike.sp] \
        [strike_deck [dict get $search header] [dict get $search netlist] \
             [dict get $search case] $charge_fc]
    dict set searches $key trials [concat [dict get $search trials] [list [list $charge_fc pending]]]
    return [dict create folder $folder deck strike.sp key $key charge $charge_fc \
                then qcrit::after_trial]
}

# Follow-up of every trial. Both ends run first, and once both are in, a
# case that they do not bracket fails. Each later trial halves the
# bracket, until the steps are used.
proc qcrit::after_trial {job output} {
    variable searches
    variable low_fc
    variable high_fc
    variable steps
    set key [dict get $job key]
    set search [dict get $searches $key]
    set deck [file join [dict get $job folder] strike.sp]
    set result [flipped $output [dict get $search case] [dict get $search vdd] $deck]

    set trials {}
    foreach trial [dict get $search trials] {
        lassign $trial charge outcome
        if {$charge == [dict get $job charge] && $outcome eq "pending"} {
            set outcome $result
        }
        lappend trials [list $charge $outcome]
    }
    dict set searches $key trials $trials
    if {"pending" in [lmap trial $trials {lindex $trial 1}]} {
        return {}
    }

    set case [describe [dict get $search case]]
    if {[llength $trials] == 2} {
        foreach trial $trials {
            lassign $trial charge outcome
            if {$charge == $low_fc && $outcome} {
                error "qcrit: $case flips at [format %g $low_fc] fC, the least charge tried"
            }
            if {$charge == $high_fc && !$outcome} {
                error "qcrit: $case is not upset at [format %g $high_fc] fC, the greatest charge tried"
            }
        }
    }
    lassign [bracket $trials] low high
    if {[llength $trials] - 2 >= $steps} {
        return {}
    }
    return [list [trial_job $key [middle $low $high]]]
}

# Held low and flipped high of a case's trials: the greatest charge that
# held and the least that flipped, which must lie in that order.
proc qcrit::bracket {trials} {
    set low ""
    set high ""
    foreach trial $trials {
        lassign $trial charge outcome
        if {$outcome eq "pending"} {
            error "qcrit: a trial at $charge fC has no outcome"
        }
        if {$outcome} {
            if {$high eq "" || $charge < $high} {
                set high $charge
            }
        } elseif {$low eq "" || $charge > $low} {
            set low $charge
        }
    }
    if {$low eq "" || $high eq ""} {
        error "qcrit: the trials do not bracket the case"
    }
    if {$low >= $high} {
        error "qcrit: held at $low fC but flipped at $high fC"
    }
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Levels of every case's node from unstruck runs, one per cell, value and
# phase. Returns the cases with their level added.
proc qcrit::with_levels {folder header netlist vdd cases workers} {
    set groups [dict create]
    foreach case $cases {
        dict with case {
            dict lappend groups [list $cell $value $phase] $node
        }
    }
    set jobs {}
    dict for {group nodes} $groups {
        lassign $group cell value phase
        set job_folder [file join $folder levels ${cell}_${value}_$phase]
        file mkdir $job_folder
        text::save [file join $job_folder levels.sp] \
            [level_deck $header $netlist $cell $value $phase [lsort -unique $nodes]]
        lappend jobs [dict create folder $job_folder deck levels.sp group $group \
                          nodes [lsort -unique $nodes]]
    }
    set outputs [pool::run $jobs $workers]
    set found [dict create]
    foreach job $jobs {
        set deck [file join [dict get $job folder] levels.sp]
        dict set found [dict get $job group] \
            [levels [dict get $outputs [dict get $job folder]] [dict get $job nodes] $vdd $deck]
    }
    return [lmap case $cases {
        dict with case {
            set level [dict get $found [list $cell $value $phase] $node]
        }
        dict set case level $level
    }]
}

# Bisects every case, each with its level, decks in parallel, and
# returns one result dict per case in case order.
proc qcrit::search {folder header netlist vdd cases workers} {
    variable searches
    variable low_fc
    variable high_fc
    set searches [dict create]
    set jobs {}
    set index 0
    foreach case $cases {
        dict with case {
            set name [format "%02d_%s_%s_%s_%s" $index $cell $role $value $phase]
        }
        set case_folder [file join $folder cases $name]
        file mkdir $case_folder
        dict set searches $index [dict create case $case \
            folder $case_folder header $header netlist $netlist vdd $vdd trials {}]
        lappend jobs [trial_job $index $low_fc] [trial_job $index $high_fc]
        incr index
    }
    pool::run $jobs $workers

    set results {}
    dict for {key entry} $searches {
        lassign [bracket [dict get $entry trials]] low high
        lappend results [dict merge [dict get $entry case] \
                             [dict create held_fc $low qcrit_fc $high \
                                  trials [llength [dict get $entry trials]]]]
    }
    return $results
}

proc qcrit::run {folder header netlist vdd workers} {
    set text [text::load $netlist "qcrit: cannot read netlist"]
    set cases [with_levels $folder $header $netlist $vdd [cases $text] $workers]
    return [search $folder $header $netlist $vdd $cases $workers]
}

proc qcrit::main {arguments} {
    variable kit
    if {[llength $arguments] != 0} {
        error "qcrit: usage: tclsh benches/qcrit.tcl"
    }
    lassign [seu::signoff_run qcrit] folder header netlist vdd
    set results [run $folder $header $netlist $vdd [seu::workers]]

    foreach result $results {
        set direction [expr {[dict get $result level] ? "discharged" : "charged"}]
        puts [format "qcrit: %s: %s, held at %.4g fC, flipped at %.4g fC, %d trials" \
                  [describe $result] $direction [dict get $result held_fc] \
                  [dict get $result qcrit_fc] [dict get $result trials]]
    }
    set flop [least $results fuv_dfrbp_1]
    set peer [least $results $kit]
    puts "dfrbp_cases = [llength [lsearch -all -exact [lmap result $results {dict get $result cell}] fuv_dfrbp_1]]"
    puts [format "dfrbp_least_fC = %.4g" $flop]
    puts [format "kit_least_fC = %.4g" $peer]
    puts [format "dfrbp_vs_kit = %.4g" [ratio $flop $peer]]
    puts [format "tfilt_least_fC = %.4g" [least $results fuv_tfilt_1]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {qcrit::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
