# ============================================================================
# test_char_flipflop_figures.tcl    flip-flop figures against own ngspice runs
# ============================================================================

source [file join $root char char.tcl]
set keep_scratch 0

set header    [file join $root build char tt header.spice]
set schematic [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.cdl]
set card      [card::read [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]]
set ff        [flipflop::pins $card]

# ----------------------------------------------------------------------------
# Point and limits
# ----------------------------------------------------------------------------

# Setup of D at row 3 and column 2 of its table, D slew 1.3 ns against
# CLK slew 0.3294 ns. The row and column differ so that exchanged axes
# show. The bracket there halves to 4.6 ps.
set row          3
set column       2
set d_slew       1.3e-9
set clock_slew   0.3294e-9

# direct sweep: steps either side of the table's value (s), and the
# largest distance from the table to the sweep's first passing gap
set sweep_steps  5
set sweep_step   2e-12
set setup_limit  8e-12

# relative limit on leakage
set leakage_limit 0.005

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc supply {header} {
    set handle [open [need $header]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]
        || ![string is double -strict $vdd]} {
        error "no .param vdd in $header"
    }
    return $vdd
}

# The CDL's M devices become X instances, as the kit's lv devices are
# subcircuits, with pre_layout=0 as in the extracted netlists.
proc schematic_netlist {path} {
    set handle [open [need $path]]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\.subckt\s+fuv_dfrbp_1\M.*?\.ends[^\n]*} $text block]} {
        error "$path: no subcircuit fuv_dfrbp_1"
    }
    set lines {}
    set devices 0
    foreach line [split $block \n] {
        if {[regexp -nocase {^m} $line]} {
            set line "X$line pre_layout=0"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} {
        error "$path: fuv_dfrbp_1 has no transistors"
    }
    return [write_file fuv_dfrbp_1.spice "[join $lines \n]\n"]
}

proc simulate {name text} {
    global scratch keep_scratch
    set handle [open [file join $scratch $name] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {ngspice::run $scratch $name} output]} {
        set keep_scratch 1
        error $output
    }
    return $output
}

proc common_job {} {
    global header schematic ff
    set netlist [schematic_netlist $schematic]
    return [dict create cell fuv_dfrbp_1 corner tt header [file normalize [need $header]] \
                netlist $netlist ports [char::ports $netlist fuv_dfrbp_1] \
                vdd [supply $header] powers VDD grounds VSS ff $ff]
}

proc check_of {timing_type table} {
    global ff
    foreach check [flipflop::checks $ff] {
        if {[dict get $check timing_type] eq $timing_type && [dict get $check table] eq $table} {
            return $check
        }
    }
    error "no check $timing_type $table"
}

# Settle time of every trial, from the characteriser's settle probe on
# the same netlist.
proc probe_settle {} {
    global scratch ff
    set job [flipflop::job [file join $scratch run] fuv_dfrbp_1 settle probe.sp probe decks::probe \
                 [dict merge [common_job] [dict create events [flipflop::probe_events $ff] \
                      slews [char::seconds $flipflop::slews 1e-9] load 1e-15]]]
    set outputs [pool::run [list $job] 1]
    return [flipflop::settle_time [dict get $outputs [dict get $job folder]] $job]
}

# Job of one check deck as the characteriser writes it, at a point of
# the check slews.
proc check_job {check row column bracket} {
    global scratch ff
    set slews [char::seconds $flipflop::slews 1e-9]
    set pin_slew [lindex $slews $row]
    set related_slew [lindex $slews $column]
    if {$bracket eq ""} {
        set bracket [flipflop::bracket [dict get $check check] [expr {$pin_slew / 0.6}] \
                         [expr {$related_slew / 0.6}]]
    }
    lassign [lindex [dict get $check cases] 0] stored before shown
    set name [join [list [dict get $check check] [dict get $check edge] $row $column] _]
    return [flipflop::job [file join $scratch run] fuv_dfrbp_1 $name check.sp check decks::check \
                [dict merge [common_job] [dict remove $check cases] [dict create \
                    stored $stored before $before expected [decks::levels $ff $shown] \
                    slews [list $pin_slew $related_slew] bracket $bracket \
                    steps $flipflop::halvings load 1e-15 row $row column $column \
                    settle [once probe_settle] values {} whole 0]]]
}

# ----------------------------------------------------------------------------
# Setup through the characteriser and its Liberty text
# ----------------------------------------------------------------------------

# Setup of D rising and falling, in ns, from the characteriser's decks at
# the point, placed by its table and Liberty writers and read back from
# the Liberty text. Every other entry of the tables is 9 ns.
proc stated_setups {} {
    global scratch card ff row column
    set jobs {}
    foreach table {rise_constraint fall_constraint} {
        lappend jobs [check_job [check_of setup_rising $table] $row $column ""]
    }
    set outputs [pool::run $jobs 2]

    set values [dict create]
    foreach check [flipflop::checks $ff] {
        set key [list [dict get $check pin] [dict get $check related] \
                     [dict get $check timing_type] [dict get $check table]]
        foreach pin_index [lsearch -all $flipflop::slews *] {
            foreach related_index [lsearch -all $flipflop::slews *] {
                dict set values $key [list $pin_index $related_index] 9.0
            }
        }
    }
    foreach job $jobs {
        set key [list D CLK setup_rising [dict get $job table]]
        dict set values $key [list $row $column] \
            [expr {[flipflop::bisection [dict get $outputs [dict get $job folder]] $job] * 1e9}]
    }
    set text [library::text {name tt vdd 1.2 temp 25} \
                  [list [figures $card $ff [flipflop::check_tables $ff $values]]] setup_tt.lib]
    set cell [liberty::cell [liberty::read [write_file setup_tt.lib $text]] fuv_dfrbp_1]
    set result [dict create]
    foreach group [liberty::children [liberty::pin $cell D] timing] {
        if {[liberty::attribute $group timing_type] ne "setup_rising"} {
            continue
        }
        foreach child [dict get $group groups] {
            dict set result [dict get $child type] \
                [lindex [dict get $child table values] $row $column]
        }
    }
    return $result
}

# Figures of a flip-flop around its check tables, with placeholder arcs.
proc figures {card ff checks} {
    set grid [lrepeat 7 [lrepeat 7 0.1]]
    set arc [dict create delay $grid transition $grid energy $grid]
    set timing [dict create]
    foreach output {Q Q_N} edge {fall rise} {
        dict set timing $output [dict create clock [dict create rise $arc fall $arc] \
                                     clear [dict create $edge $arc]]
    }
    set pins [dict create]
    foreach pin {CLK D RESET_B} {
        dict set pins $pin [dict create rise {0.003 0.003 0.003} fall {0.003 0.003 0.003}]
    }
    return [dict create name fuv_dfrbp_1 card $card inputs [card::pins $card input] ff $ff \
                area 1.0 leakage {00001 1.0} timing $timing pins $pins checks $checks]
}

proc stated {table} {
    return [dict get [once stated_setups] $table]
}

# ----------------------------------------------------------------------------
# Setup from a direct sweep
# ----------------------------------------------------------------------------

# D moves from the value stored, its 50 % point gap before CLK's. The
# cell is cleared first and, to store 1, clocked once with D high. The
# run ends 2 ns after the clock edge.
proc sweep_deck {netlist vdd edge gaps} {
    global header d_slew clock_slew
    set d_ramp [expr {$d_slew / 0.6}]
    set clock_ramp [expr {$clock_slew / 0.6}]
    set edge_time 3e-9
    set old [expr {$edge eq "rise" ? 0 : $vdd}]
    set new [expr {$edge eq "rise" ? $vdd : 0}]
    if {$edge eq "rise"} {
        set clock "Vclk CLK 0 pwl(0 0 [expr {$edge_time - $clock_ramp / 2}] 0\
                   [expr {$edge_time + $clock_ramp / 2}] $vdd)"
    } else {
        set clock "Vclk CLK 0 pwl(0 0 0.6e-9 0 0.62e-9 $vdd 0.9e-9 $vdd 0.92e-9 0\
                   [expr {$edge_time - $clock_ramp / 2}] 0 [expr {$edge_time + $clock_ramp / 2}] $vdd)"
    }
    return [join [list \
        "* fuv_dfrbp_1 setup of D $edge against CLK, direct sweep" \
        ".include $header" \
        ".include $netlist" \
        ".param gap=0" \
        "" \
        "Vdd      VDD     0 $vdd" \
        "Vss      VSS     0 0" \
        "Vreset   RESET_B 0 pwl(0 0 0.2e-9 0 0.22e-9 $vdd)" \
        $clock \
        "Vd       D       0 pwl(0 $old '$edge_time-gap-$d_ramp/2' $old '$edge_time-gap+$d_ramp/2' $new)" \
        "Xdut     Q Q_N CLK D RESET_B VDD VSS fuv_dfrbp_1" \
        "Cq       Q       0 1f" \
        "Cq_n     Q_N     0 1f" \
        "" \
        ".control" \
        "set num_threads=1" \
        "foreach gap [join $gaps { }]" \
        "  alterparam gap = \$gap" \
        "  reset" \
        "  tran 10p 5n" \
        "  let last = length(time) - 1" \
        "  let q = v(q)\[last\]" \
        "  echo \"sweep \$gap \$&q\"" \
        "end" \
        ".endc" \
        ".end" ""] \n]
}

# Least gap of the sweep at which Q ends on the new value, in ns. The
# sweep must fail below it and pass from it on.
proc swept_setup {edge} {
    global header schematic sweep_steps sweep_step
    set vdd [supply $header]
    set center [expr {[stated ${edge}_constraint] * 1e-9}]
    set gaps {}
    for {set k -$sweep_steps} {$k <= $sweep_steps} {incr k} {
        lappend gaps [format %.6g [expr {$center + $k * $sweep_step}]]
    }
    set output [simulate sweep_$edge.sp \
                    [sweep_deck [schematic_netlist $schematic] $vdd $edge $gaps]]
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)\s*$} $line -> gap q]} {
            lappend results [list $gap [expr {$edge eq "rise" ? $q > $vdd / 2 : $q < $vdd / 2}]]
        }
    }
    if {[llength $results] != [llength $gaps]} {
        error "sweep of D $edge printed [llength $results] points, not [llength $gaps]"
    }
    set first ""
    foreach pair $results {
        lassign $pair gap pass
        if {$pass && $first eq ""} {
            set first $gap
        } elseif {!$pass && $first ne ""} {
            error "sweep of D $edge fails at $gap s after passing at $first s"
        }
    }
    if {$first eq "" || $first == [lindex $gaps 0]} {
        error "sweep of D $edge has no boundary between [lindex $gaps 0] and [lindex $gaps end] s"
    }
    return [expr {$first * 1e9}]
}

proc agree {what swept stated} {
    global setup_limit
    foreach {side value} [list sweep $swept Liberty $stated] {
        if {![string is double -strict $value]} {
            error "$what: $side value '$value' is not a number"
        }
    }
    if {abs($swept - $stated) * 1e-9 > $setup_limit} {
        error [format "%s: sweep %.4g ns, Liberty %.4g ns, limit %.3g ns" \
                   $what $swept $stated [expr {$setup_limit * 1e9}]]
    }
    return ok
}

proc rejected {what swept stated} {
    if {![catch {agree $what $swept $stated} message]} {
        return passed
    }
    if {![string match "$what: sweep *, Liberty *, limit *" $message]} {
        return "wrong message: $message"
    }
    return caught
}

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

# The sweep writes its own sources and judges Q at half the supply. On
# the schematic the characteriser gave 257.9 ps for D rising and 294.7 ps
# for D falling at this point, and the sweeps first passed 2 ps below
# each. A swap fails, as does a factor of 2.
test setup_rise {agree "setup of D rising" [once swept_setup rise] [stated rise_constraint]} ok
test setup_fall {agree "setup of D falling" [once swept_setup fall] [stated fall_constraint]} ok

# failure cases
test setup_doubled {
    list [rejected "setup of D rising" [once swept_setup rise] \
              [expr {2 * [stated rise_constraint]}]] \
        [rejected "setup of D falling" [once swept_setup fall] \
             [expr {2 * [stated fall_constraint]}]]
} {caught caught}
test setup_swapped {
    list [rejected "setup of D rising" [once swept_setup rise] [stated fall_constraint]] \
        [rejected "setup of D falling" [once swept_setup fall] [stated rise_constraint]]
} {caught caught}
test setup_garbled {
    catch {agree "setup of D rising" 0.2.1 [stated rise_constraint]} message
    set message
} {setup of D rising: sweep value '0.2.1' is not a number}

# A bracket that ends short of the boundary fails in ngspice as in Tcl.
test bracket_short_of_boundary {
    set job [check_job [check_of setup_rising rise_constraint] $row $column {-1e-9 -0.9e-9}]
    set outputs [pool::run [list $job] 1]
    set status [catch {flipflop::bisection [dict get $outputs [dict get $job folder]] $job} message]
    list $status [string match "*: the passing end -9e-10 s of the bracket fails: Q ends at *" \
                      $message]
} {1 1}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# States from the characteriser's leakage deck: cleared with CLK and D
# low, and storing 1 with CLK low and D low.
proc deck_leakage {} {
    global scratch ff
    set states {{00001 0 {CLK 0 D 0 RESET_B 0}} {00110 1 {CLK 0 D 0 RESET_B 1}}}
    set job [flipflop::job [file join $scratch run] fuv_dfrbp_1 leakage leakage.sp ff_leakage \
                 decks::flipflop_leakage [dict merge [common_job] \
                     [dict create states $states load 1e-15]]]
    set outputs [pool::run [list $job] 1]
    return [flipflop::leakage_states [dict get $outputs [dict get $job folder]] $job]
}

# The same states from one .op each: the cleared state has one operating
# point, and the stored 1 is picked by .nodeset on the four latch nodes,
# then checked at the outputs.
proc op_leakage {} {
    global header schematic
    set vdd [supply $header]
    set netlist [schematic_netlist $schematic]
    set lines [list "* fuv_dfrbp_1 leakage from .op" ".include $header" ".include $netlist" ""]
    foreach name {cleared stored} reset [list 0 $vdd] {
        lappend lines "Vpower_$name VDD_$name 0 $vdd" "Vground_$name VSS_$name 0 0" \
            "Vclk_$name CLK_$name 0 0" "Vd_$name D_$name 0 0" "Vreset_$name RESET_B_$name 0 $reset" \
            "X$name Q_$name Q_N_$name CLK_$name D_$name RESET_B_$name VDD_$name VSS_$name fuv_dfrbp_1"
    }
    lappend lines ".option klu abstol=1e-9 vntol=1e-5 itl1=1000"
    lappend lines ".nodeset v(xstored.m)=$vdd v(xstored.m_n)=0 v(xstored.s)=$vdd\
                   v(xstored.s_n)=0 v(q_stored)=$vdd v(q_n_stored)=0"
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach name {cleared stored} {
        set terms {}
        foreach source {power clk d reset} node {vdd clk d reset_b} {
            lappend terms "v(${node}_$name) * i(v${source}_$name)"
        }
        lappend lines "let power = -([join $terms { + }])" \
            "let q = v(q_$name)" "echo \"op $name \$&power \$&q\""
    }
    lappend lines ".endc" ".end" ""
    set output [simulate op.sp [join $lines \n]]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^op\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name power q]} {
            dict set result $name [expr {$power * 1e12}]
            dict set result ${name}_q $q
        }
    }
    foreach key {cleared stored} {
        if {![dict exists $result $key]} {
            error "op.sp printed no leakage of the $key state"
        }
    }
    if {[dict get $result stored_q] < $vdd / 2 || [dict get $result cleared_q] > $vdd / 2} {
        error "op.sp did not keep the states: Q at [dict get $result cleared_q] V and\
               [dict get $result stored_q] V"
    }
    return $result
}

proc leakage_apart {deck op} {
    global leakage_limit
    set apart [expr {abs($deck - $op) / $op}]
    if {$apart > $leakage_limit} {
        error [format "leakage deck %.5g pW, .op %.5g pW, %.2f %% apart" $deck $op \
                   [expr {100 * $apart}]]
    }
    return ok
}

# On the schematic the deck's long gear run and the .op agreed to six
# digits in both states, 416.463 pW cleared and 574.866 pW storing 1. The
# limit is 0.5 %, and the two states are 38 % apart.
test leakage_cleared {
    leakage_apart [dict get [once deck_leakage] 00001] [dict get [once op_leakage] cleared]
} ok
test leakage_stored_one {
    leakage_apart [dict get [once deck_leakage] 00110] [dict get [once op_leakage] stored]
} ok
test leakage_states_differ {
    catch {leakage_apart [dict get [once deck_leakage] 00001] [dict get [once op_leakage] stored]}
} 1

# ----------------------------------------------------------------------------
# Stimulus shape
# ----------------------------------------------------------------------------

# A 40 ps pulse on a 100 ps ramp is cut to a triangle that crosses 50 %
# 40 ps apart and peaks at 70 % of the supply, 0.84 V.
test pulse_triangle {
    set text [join [list "* pulse" ".param vdd=1.2 gap=40e-12" \
                        [decks::pwl A 0 {{1e-9 1e-10 gap}}] "r1 A 0 1k" \
                        ".control" "tran 1p 2n" \
                        "meas tran width trig v(a) val=0.6 rise=1 targ v(a) val=0.6 fall=1" \
                        "meas tran peak max v(a)" "echo \"width = \$&width\"" \
                        "echo \"peak = \$&peak\"" ".endc" ".end" ""] \n]
    set figures [ngspice::figures [simulate pulse.sp $text]]
    list [format %.3g [dict get $figures width]] [format %.3g [dict get $figures peak]]
} {4e-11 0.84}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test missing_header {
    catch {supply [file join $root build char xx header.spice]} message
    set message
} "missing build file [file join $root build char xx header.spice]"
test missing_schematic {
    catch {schematic_netlist [file join $root cells fuv_none fuv_none.cdl]} message
    set message
} "missing build file [file join $root cells fuv_none fuv_none.cdl]"
test schematic_without_cell {
    catch {schematic_netlist [write_file other.cdl ".SUBCKT fuv_other A\n.ENDS\n"]} message
    string match "*: no subcircuit fuv_dfrbp_1" $message
} 1
test sweep_without_boundary {
    set saved $sweep_step
    set sweep_step 1e-15
    set status [catch {swept_setup rise} message]
    set sweep_step $saved
    list $status [string match "sweep of D rise has no boundary between *" $message]
} {1 1}
