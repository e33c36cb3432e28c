# ============================================================================
# seu.tcl    strikes on one bit of the voted triple
# ============================================================================
#
# Run by signoff as: tclsh benches/seu.tcl triple|double

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ngspice.tcl]
source [file join $root tools text.tcl]
source [file join $root char pool.tcl]
source [file join $root char grid.tcl]

namespace eval seu {
    # strike, a double exponential
    variable charge_fc    100.0
    variable rise_ps      20.0
    variable fall_ps      200.0

    # Clock and run, ns. Each copy starts out storing the value, set by
    # .ic on its latch nodes, with RESET_B high, so the first rising
    # edge already starts the strike cycle. The run ends after the next
    # edge, once a corrupted master that this edge captures has reached Q.
    variable period       4.0
    variable transition   0.05
    variable first_edge   0.3
    variable after_next   1.2
    variable max_step_ps  20

    # The edge strike lands 50 ps after the struck copy's own flip-flop
    # clock rises. The before strike lands 500 ps ahead of the next rising
    # edge, where a strike on the filter's C-element node widens the
    # filter's output into a wrong pulse that the flip-flop captures.
    variable edge_delay   0.05
    variable lead         0.5

    # datasheet load on the voted output
    variable load_ff      [lindex [char::datasheet_point ps fF] 1]

    # Storage nodes and the level each holds while the flip-flop stores 1.
    # The filter's C-element node is guard, the complement of its output.
    variable flop_nodes   {m 0 m_n 1 mfb 0 s 1 s_n 0 sfb 1}
    variable filter_nodes {guard 0}
    variable values       {0 1}
    variable times        {high low edge before}

    # a node read before the strike must be within this share of its rail
    variable settled      0.1
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Every case as {cell node value time}, flip-flop nodes first.
proc seu::cases {} {
    variable flop_nodes
    variable filter_nodes
    variable values
    variable times
    set cases {}
    foreach {cell nodes} [list fuv_dfrbp_1 $flop_nodes fuv_tfilt_1 $filter_nodes] {
        foreach {node -} $nodes {
            foreach value $values {
                foreach time $times {
                    lappend cases [list $cell $node $value $time]
                }
            }
        }
    }
    return $cases
}

# Logic level of a node while its copy stores value.
proc seu::level {node value} {
    variable flop_nodes
    variable filter_nodes
    set levels [dict merge $flop_nodes $filter_nodes]
    if {![dict exists $levels $node]} {
        error "seu: no storage node $node"
    }
    if {$value ni {0 1}} {
        error "seu: stored value $value is not 0 or 1"
    }
    return [expr {[dict get $levels $node] ^ ($value == 0)}]
}

# Strike time after the flip-flop clock edge of the strike cycle, ns.
proc seu::offset {time} {
    variable period
    variable edge_delay
    variable lead
    switch -- $time {
        high    {return [expr {$period / 4.0}]}
        low     {return [expr {3.0 * $period / 4.0}]}
        edge    {return $edge_delay}
        before  {return [expr {$period - $lead}]}
        default {error "seu: no strike time $time"}
    }
}

# Levels before the strike are read two maximum steps ahead of it. A read
# closer to it can fall in the step that spans the strike's start, where
# the interpolated value already holds part of the strike.
proc seu::before_ns {} {
    variable max_step_ps
    return [expr {2 * $max_step_ps / 1000.0}]
}

proc seu::describe {case} {
    lassign $case cell node value time
    set phase [dict get {
        high   "mid high phase"
        low    "mid low phase"
        edge   "50 ps after the edge"
        before "500 ps before the next edge"
    } $time]
    return "$cell $node, stored $value, $phase"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Lines of one subcircuit, from .subckt to .ends.
proc seu::subckt {text cell} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "seu: the netlist has no subcircuit $cell"
    }
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {(?i)^\.(ends|subckt)\M}]
    if {$end < 0 || ![regexp -nocase {^\.ends} [lindex $lines $end]]} {
        error "seu: subcircuit $cell has no .ends"
    }
    return [lrange $lines $start $end]
}

# A copy of cell named ${cell}_struck, with the strike current inside it.
# A node at level 1 is discharged towards VSS and a node at 0 is charged
# from VDD. ngspice's EXP with equal delays gives amplitude times
# (exp(-t/fall) - exp(-t/rise)), whose charge is amplitude times
# (fall - rise).
proc seu::struck {text cell node level start charge_fc} {
    variable rise_ps
    variable fall_ps
    set lines [subckt $text $cell]
    set used 0
    foreach line [lrange $lines 1 end-1] {
        if {![string match {[*+]*} $line] && $node in [lrange $line 1 end]} {
            set used 1
            break
        }
    }
    if {!$used} {
        error "seu: subcircuit $cell has no node $node"
    }
    set amplitude [expr {$charge_fc * 1e-15 / (($fall_ps - $rise_ps) * 1e-12)}]
    set source [format "EXP(0 %.6g %.6gn %.6gp %.6gn %.6gp)" \
                    $amplitude $start $rise_ps $start $fall_ps]
    if {$level} {
        set strike "Istrike $node VSS $source"
    } else {
        set strike "Istrike VDD $node $source"
    }
    set header [lindex $lines 0]
    set header [regsub -nocase "^(\\.subckt\\s+)$cell\\M" $header "\\1${cell}_struck"]
    return [join [list $header {*}[lrange $lines 1 end-1] $strike [lindex $lines end]] \n]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc seu::stop {} {
    variable first_edge
    variable period
    variable after_next
    return [format %g [expr {$first_edge + $period + $after_next}]]
}

# Supplies, the clock on clock, RESET_B high and D at the stored value.
proc seu::sources {value clock} {
    variable period
    variable transition
    variable first_edge
    set high [expr {$period / 2.0 - $transition}]
    return [list \
        "Vdd   VDD     0 {vdd}" \
        "Vss   VSS     0 0" \
        [format "Vclk  %-7s 0 PULSE(0 {vdd} %gn %gn %gn %gn %gn)" \
             $clock $first_edge $transition $transition $high $period] \
        "Vrst  RESET_B 0 {vdd}" \
        "Vd    D       0 [expr {$value ? "{vdd}" : 0}]"]
}

# .ic of the storage nodes of the given instances, each a pair of the
# instance and its node list.
proc seu::initial {holders value vdd} {
    set guesses {}
    foreach {holder storage} $holders {
        foreach {name -} $storage {
            lappend guesses [format "v(%s.%s)=%g" $holder $name \
                                 [expr {[level $name $value] ? $vdd : 0.0}]]
        }
    }
    return ".ic [join $guesses { }]"
}

# Transient run, then reads of the struck node and of each output named,
# before the strike and at its extreme after it, each echoed.
proc seu::measures {node outputs value start} {
    variable max_step_ps
    set stop [stop]
    set before [format %.6gn [expr {$start - [before_ns]}]]
    set extreme [expr {$value ? "min" : "max"}]
    set lines [list ".control" "set num_threads=1" "tran 1p ${stop}n 0 ${max_step_ps}p" \
                   "meas tran node_before find v($node) at=$before"]
    set names node_before
    foreach {name net} $outputs {
        lappend lines \
            "meas tran ${name}_before find v($net) at=$before" \
            "meas tran ${name}_extreme $extreme v($net) from=${start}n to=${stop}n"
        lappend names ${name}_before ${name}_extreme
    }
    foreach name $names {
        lappend lines "echo \"$name = \$&$name\""
    }
    return $lines
}

# One bit, three copies and a voter; struck lists the copies that use the
# struck subcircuits, start is the strike time (ns) or "" for none.
proc seu::deck {title header netlist vdd value struck {case {}} {start ""} {charge ""}} {
    variable max_step_ps
    variable load_ff
    variable charge_fc
    variable flop_nodes
    variable filter_nodes
    if {$charge eq ""} {
        set charge $charge_fc
    }

    set text [text::load $netlist "seu: cannot read netlist"]
    set lines [list "* $title" ".include $header" ".include $netlist" ""]
    set flop  fuv_dfrbp_1
    set filter fuv_tfilt_1
    if {$start ne ""} {
        lassign $case cell node - time
        lappend lines [struck $text $cell $node [level $node $value] $start $charge] ""
        if {$cell eq "fuv_dfrbp_1"} {
            set flop fuv_dfrbp_1_struck
        } else {
            set filter fuv_tfilt_1_struck
        }
    }

    lappend lines {*}[sources $value CLK] ""
    foreach copy {a b c} {
        set copy_flop   [expr {$copy in $struck ? $flop : "fuv_dfrbp_1"}]
        set copy_filter [expr {$copy in $struck ? $filter : "fuv_tfilt_1"}]
        lappend lines \
            "Xclk0_$copy clk_n_$copy CLK VDD VSS fuv_inv_2" \
            "Xclk1_$copy clk_$copy clk_n_$copy VDD VSS fuv_inv_2" \
            "Xrst0_$copy reset_n_$copy RESET_B VDD VSS fuv_inv_2" \
            "Xrst1_$copy reset_b_$copy reset_n_$copy VDD VSS fuv_inv_2" \
            "Xfilt_$copy d_$copy D VDD VSS $copy_filter" \
            "Xflop_$copy q_$copy q_n_$copy clk_$copy d_$copy reset_b_$copy VDD VSS $copy_flop" \
            [initial [list xflop_$copy $flop_nodes xfilt_$copy $filter_nodes] $value $vdd] \
            ""
    }
    lappend lines \
        "Xvote Y q_a q_b q_c VDD VSS fuv_maj3_1" \
        "Cload Y 0 ${load_ff}f" \
        ""
    if {$start eq ""} {
        lappend lines ".control" "set num_threads=1" "tran 1p [stop]n 0 ${max_step_ps}p" \
            "meas tran edge when v(clk_a)=[expr {$vdd / 2.0}] rise=1" \
            "echo \"edge = \$&edge\""
    } else {
        set instance [expr {$cell eq "fuv_dfrbp_1" ? "xflop_a" : "xfilt_a"}]
        set outputs [list y y]
        foreach copy $struck {
            lappend outputs q_$copy q_$copy
        }
        lappend lines {*}[measures $instance.$node $outputs $value $start]
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# A lone fuv_dfrbp_1 with ideal clock and data, struck as copy A is in
# the triple, for a second source of the copy upsets. Its clock pin takes
# the place of copy A's, so its edge is that of CLK itself.
proc seu::lone_deck {title header netlist vdd case start charge} {
    variable flop_nodes
    lassign $case cell node value time
    if {$cell ne "fuv_dfrbp_1"} {
        error "seu: a lone deck strikes fuv_dfrbp_1, not $cell"
    }
    set text [text::load $netlist "seu: cannot read netlist"]
    return [join [list \
        "* $title" ".include $header" ".include $netlist" "" \
        [struck $text $cell $node [level $node $value] $start $charge] "" \
        {*}[sources $value clk_a] \
        "Xflop_a q_a q_n_a clk_a D RESET_B VDD VSS fuv_dfrbp_1_struck" \
        [initial [list xflop_a $flop_nodes] $value $vdd] \
        "" \
        {*}[measures xflop_a.$node {q_a q_a} $value $start] \
        ".endc" ".end" ""] \n]
}

# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

# A stored value is flipped when the extreme after the strike crosses half
# the supply.
proc seu::flipped {value extreme vdd} {
    set half [expr {$vdd / 2.0}]
    return [expr {$value ? $extreme < $half : $extreme > $half}]
}

proc seu::figure {figures name deck} {
    if {![dict exists $figures $name]} {
        error "seu: $deck printed no $name"
    }
    return [dict get $figures $name]
}

# Check that a level was held before the strike, within the settled share
# of its rail.
proc seu::check_level {name level voltage vdd deck} {
    variable settled
    set target [expr {$level ? $vdd : 0.0}]
    if {abs($voltage - $target) > $settled * $vdd} {
        error "seu: $deck: $name is at $voltage V before the strike, not at level $level"
    }
}

# Outcome of a struck deck: a dict of flipped flags for the voted output
# and for each struck copy.
proc seu::outcome {output case struck vdd deck} {
    lassign $case cell node value time
    set figures [ngspice::figures $output]
    check_level "node $node" [level $node $value] [figure $figures node_before $deck] $vdd $deck
    check_level Y $value [figure $figures y_before $deck] $vdd $deck
    set result [dict create voted [flipped $value [figure $figures y_extreme $deck] $vdd]]
    foreach copy $struck {
        check_level "Q of copy $copy" $value [figure $figures q_${copy}_before $deck] $vdd $deck
        dict set result $copy [flipped $value [figure $figures q_${copy}_extreme $deck] $vdd]
    }
    return $result
}

# Counts over all outcomes, each a {case result} pair.
proc seu::counts {outcomes} {
    set counts [dict create cases 0 voted 0 copy_a 0 copy_b 0]
    foreach entry $outcomes {
        lassign $entry case result
        dict incr counts cases
        foreach {key name} {voted voted a copy_a b copy_b} {
            if {[dict exists $result $key] && [dict get $result $key]} {
                dict incr counts $name
            }
        }
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Flip-flop clock edge of the strike cycle, ns, from an unstruck run.
proc seu::edge {folder header netlist vdd} {
    file mkdir $folder
    text::save [file join $folder edge.sp] \
        [deck "seu edge of the strike cycle" $header $netlist $vdd 1 {}]
    set figures [ngspice::figures [ngspice::run $folder edge.sp]]
    return [expr {[figure $figures edge edge.sp] * 1e9}]
}

# Runs every case with the given copies struck, decks in parallel, and
# returns the {case result} pairs in case order.
proc seu::run {folder header netlist vdd struck workers} {
    set edge [edge [file join $folder edge] $header $netlist $vdd]
    set jobs {}
    set index 0
    foreach case [cases] {
        lassign $case cell node value time
        set name [format "%02d_%s_%s_%s" $index $node $value $time]
        set job_folder [file join $folder $name]
        file mkdir $job_folder
        set start [expr {$edge + [offset $time]}]
        text::save [file join $job_folder strike.sp] \
            [deck "seu [describe $case]" $header $netlist $vdd $value $struck $case $start]
        lappend jobs [dict create folder $job_folder deck strike.sp case $case]
        incr index
    }
    set outputs [pool::run $jobs $workers]
    set outcomes {}
    foreach job $jobs {
        set deck [file join [dict get $job folder] strike.sp]
        lappend outcomes [list [dict get $job case] \
            [outcome [dict get $outputs [dict get $job folder]] [dict get $job case] $struck $vdd $deck]]
    }
    return $outcomes
}

# Cores that this process may run on. signoff sets OMP_NUM_THREADS to 1
# for the bench, which nproc would otherwise report, and each deck still
# runs on one ngspice thread.
proc seu::workers {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count < 1} {
        error "seu: cannot count the cores: $count"
    }
    return $count
}

# Run folder, model header, netlist and supply that signoff hands a
# command bench, as a list in that order.
proc seu::signoff_run {bench} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$bench: $name is not set; run this bench from signoff"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "$bench: SIGNOFF_VDD is '$vdd', not a supply"
    }
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
}

proc seu::main {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {triple double}} {
        error "seu: usage: tclsh benches/seu.tcl triple|double"
    }
    set kind [lindex $arguments 0]
    lassign [signoff_run seu] folder header netlist vdd
    set struck [expr {$kind eq "triple" ? {a} : {a b}}]
    set outcomes [run $folder $header $netlist $vdd $struck [workers]]

    foreach entry $outcomes {
        lassign $entry case result
        set copies [lmap copy $struck {
            expr {[dict get $result $copy] ? "copy $copy flipped" : "copy $copy held"}
        }]
        set voted [expr {[dict get $result voted] ? "voted output flipped" : "voted output held"}]
        puts "seu: [describe $case]: [join $copies {, }], $voted"
        if {$kind eq "triple" && [dict get $result voted]} {
            puts "miss: [describe $case]"
        }
    }
    set counts [counts $outcomes]
    puts "cases = [dict get $counts cases]"
    if {$kind eq "triple"} {
        puts "misses = [dict get $counts voted]"
        puts "copy_upsets = [dict get $counts copy_a]"
    } else {
        puts "voted_upsets = [dict get $counts voted]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seu::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
