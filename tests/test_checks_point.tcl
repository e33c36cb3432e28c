# ============================================================================
# test_checks_point.tcl    flip-flop timing checks at the stated point
# ============================================================================

source [file join $root benches checks_point.tcl]

set card [card::read [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]]
set ff [flipflop::pins $card]
set fixture [file join $root tests cases checks_point_tt.lib]
set stated 0.0966e-9

proc built {path} {
    global root
    return [file normalize [need [file join $root build $path]]]
}

proc ps {value} {
    format %.2f [expr {$value * 1e12}]
}

# ----------------------------------------------------------------------------
# Bisections
# ----------------------------------------------------------------------------

# Four setups and four holds (two edges, two stored values), one recovery,
# one removal, two cases for each clock width and four for the clear
# width.
test bisections_count {llength [checks_point::bisections $ff]} 18

# A falling D at the hold check must leave the old 1 in place, from a
# stored 0 (the characteriser's own case) and from a stored 1.
test bisections_hold_fall {
    lmap check [checks_point::bisections $ff] {
        if {[dict get $check check] ne "hold" || [dict get $check edge] ne "fall"} {
            continue
        }
        list [dict get $check stored] [dict get $check shown] [dict get $check before D]
    }
} {{0 1 1} {1 1 1}}
test bisections_removal {
    lmap check [checks_point::bisections $ff] {
        if {[dict get $check check] ne "removal"} {
            continue
        }
        list [dict get $check stored] [dict get $check shown] [dict get $check before RESET_B]
    }
} {{0 0 0}}

# ----------------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------------

# By hand, t = (0.0966 - 0.01) / (0.3294 - 0.01) = 0.271133 along both
# axes, and the bilinear value is (1-t)^2 v00 + t(1-t)(v01 + v10) + t^2 v11:
#   hold of D falling  (-0.0615563, 0.0400884, -0.190421, -0.0847105)  -68.64 ps
#   hold of D rising   (-0.0873702, -0.0250552, -0.200444, -0.133118)  -100.76 ps
#   setup of D rising  (0.109214, 0.0425945, 0.225499, 0.154296)       122.34 ps
#   CLK high width     0.149921 + t (0.276825 - 0.149921)              184.33 ps
test liberty_values_fixture {
    set values [checks_point::liberty_values $fixture fuv_dfrbp_1 $stated $card]
    list [llength [dict keys $values]] [ps [dict get $values {hold D fall}]] \
        [ps [dict get $values {hold D rise}]] [ps [dict get $values {setup D rise}]] \
        [ps [dict get $values {width CLK high}]]
} {9 -68.64 -100.76 122.34 184.33}
test liberty_values_grid_point {
    ps [dict get [checks_point::liberty_values $fixture fuv_dfrbp_1 0.3294e-9 $card] \
            {removal RESET_B rise}]
} -145.22
test liberty_values_no_file {
    failure checks_point::liberty_values [file join $scratch none.lib] fuv_dfrbp_1 $stated $card
} "liberty: no readable file [file join $scratch none.lib]"
test liberty_values_no_removal {
    set text [read_file $fixture]
    set text [string map {"timing_type : removal_rising;" "timing_type : skew_rising;"} $text]
    failure checks_point::liberty_values [write_file no_removal.lib $text] fuv_dfrbp_1 $stated $card
} "liberty: cell fuv_dfrbp_1 has no removal_rising timing group on pin RESET_B related to CLK"
test liberty_values_outside {
    failure checks_point::liberty_values $fixture fuv_dfrbp_1 1.4e-9 $card
} "liberty: index_1 (constrained_pin_transition) 1.4 is outside 0.01 to 1.3"

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc hold {stored} {
    dict create check hold pin D edge fall stored $stored
}

proc ratio {liberty cell} {
    set rows [checks_point::compare [dict create {hold D fall} $liberty] [list [hold 0]] \
                  [list $cell]]
    format %.4f [dict get [lindex $rows 0] ratio]
}

# 5 % of 100 ps is 5 ps.
test compare_just_inside {ratio 100e-12 95.01e-12} 0.9980
test compare_just_past {ratio 100e-12 94.99e-12} 1.0020
test compare_late_past {ratio 100e-12 105.01e-12} 1.0020
test compare_negative_past {ratio -100e-12 -94.99e-12} 1.0020

# Below 40 ps the 2 ps floor holds.
test compare_floor_inside {ratio 10e-12 8.01e-12} 0.9950
test compare_floor_past {ratio 10e-12 7.99e-12} 1.0050

# The cell's value is the latest of its bisections, in either order.
test compare_latest_first {
    set rows [checks_point::compare [dict create {hold D fall} -60e-12] \
                  [list [hold 0] [hold 1]] {-62e-12 -70e-12}]
    ps [dict get [lindex $rows 0] cell]
} -62.00
test compare_latest_second {
    set rows [checks_point::compare [dict create {hold D fall} -60e-12] \
                  [list [hold 0] [hold 1]] {-70e-12 -62e-12}]
    ps [dict get [lindex $rows 0] cell]
} -62.00

proc row {ratio} {
    dict create key {hold D fall} ratio $ratio
}
test worst_first {checks_point::worst [list [row 1.5] [row 0.5]]} 1.5
test worst_second {checks_point::worst [list [row 0.5] [row 1.5]]} 1.5
test worst_none {failure checks_point::worst {}} "checks_point: no check to compare"

test compare_unsimulated {
    failure checks_point::compare [dict create {hold D fall} 1e-12 {hold D rise} 1e-12] \
        [list [hold 0]] {1e-12}
} "checks_point: the hold D rise check was not simulated"
test compare_not_in_liberty {
    failure checks_point::compare [dict create {hold D rise} 1e-12] [list [hold 0]] {1e-12}
} "checks_point: the Liberty file has no hold D fall check"
test compare_no_boundary {
    failure checks_point::compare [dict create {hold D fall} 1e-12] [list [hold 0]] {{}}
} "checks_point: hold D fall has no boundary: ''"
test compare_count {
    failure checks_point::compare [dict create {hold D fall} 1e-12] [list [hold 0]] {}
} "checks_point: 0 results for 1 bisections"

# ----------------------------------------------------------------------------
# Bisection results
# ----------------------------------------------------------------------------

# Trial lines as decks::check prints them: gap, pass, the outputs at the
# start and the end, their extremes and the settle time. Q_N starts at 1
# (stored 0), and a passing trial ends with Q high.
proc trial {gap pass} {
    set end [expr {$pass ? "1.2 0" : "0 1.2"}]
    return "trial $gap $pass 0 1.2 $end 0 1.2 0 1.2 1.5e-09"
}
proc outcome {whole lines} {
    global ff
    set job [dict create folder RUN steps 1 bracket {-2e-11 2e-11} ff $ff stored 0 vdd 1.2 \
                 expected [decks::levels $ff 1] whole $whole]
    checks_point::result $job [join $lines \n]
}
test result_bracketed {
    ps [outcome 0 [list [trial 2e-11 1] [trial -2e-11 0] [trial 0 1]]]
} 0.00
test result_narrow_unbracketed {
    outcome 0 [list [trial 2e-11 0]]
} {}
test result_whole_unbracketed {
    failure outcome 1 [list [trial 2e-11 0]]
} "char: RUN: the passing end 2e-11 s of the bracket fails: Q ends at 0 V, Q_N ends at 1.2 V"
test result_garbled {
    failure outcome 0 [list "trial 2e-11 1 0 1.2"]
} "char: RUN: unparsed line 'trial 2e-11 1 0 1.2'"

test main_no_signoff {
    global env
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set message [failure checks_point::main fuv_dfrbp_1]
    array set env $saved
    set message
} "checks_point: SIGNOFF_DIR is not set; run this bench from signoff"
test main_usage {failure checks_point::main {}} \
    "checks_point: usage: tclsh benches/checks_point.tcl CELL"

# ----------------------------------------------------------------------------
# Second simulation at tt
# ----------------------------------------------------------------------------

set vdd_tt 1.2

proc common_tt {} {
    global ff card vdd_tt
    set netlist [built extracted/fuv_dfrbp_1.spice]
    dict create cell fuv_dfrbp_1 corner tt header [built char/tt/header.spice] \
        netlist $netlist ports [char::ports $netlist fuv_dfrbp_1] vdd $vdd_tt ff $ff \
        powers [card::pins $card power] grounds [card::pins $card ground]
}

# The bench's boundary of a falling D's hold at the stated point, at the
# bench's time step, over both stored values.
proc bench_hold_fall {} {
    global ff fixture stated card scratch
    set decks::trial_step $checks_point::step
    set bisections [lmap check [checks_point::bisections $ff] {
        if {[dict get $check check] ne "hold" || [dict get $check edge] ne "fall"} {
            continue
        }
        set check
    }]
    set liberty [dict create {hold D fall} \
                     [dict get [checks_point::liberty_values $fixture fuv_dfrbp_1 $stated $card] \
                          {hold D fall}]]
    set results [checks_point::simulate [common_tt] $bisections $liberty $stated 23.4e-15 \
                     [file join $scratch bench_hold_fall] 2]
    dict get [lindex [checks_point::compare $liberty $bisections $results] 0] cell
}

# A plain deck written here, not by decks::check: CLK rises (50 %) at
# 0.5 ns and stores D = 0, D rises at 1.8 ns in the low phase, CLK rises
# again at 2.5 ns and D falls at 2.5 ns plus the hold. Both ramps take
# 96.6 ps from 20 % to 80 %, Q and Q_N drive 23.4 fF, and the longest
# step is 1 ps. Returns Q at 3.9 ns.
proc plain_hold_fall {hold} {
    global scratch vdd_tt
    set half [expr {0.0966e-9 / 0.6 / 2}]
    set clock {0 0}
    foreach {middle from to} {0.5e-9 0 1 1.5e-9 1 0 2.5e-9 0 1} {
        lappend clock [expr {$middle - $half}] [expr {$from * $vdd_tt}] \
            [expr {$middle + $half}] [expr {$to * $vdd_tt}]
    }
    lappend clock 4e-9 $vdd_tt
    set fall [expr {2.5e-9 + $hold}]
    set data [list 0 0 [expr {1.8e-9 - $half}] 0 [expr {1.8e-9 + $half}] $vdd_tt \
                  [expr {$fall - $half}] $vdd_tt [expr {$fall + $half}] 0 4e-9 0]
    set lines [list "* fuv_dfrbp_1 hold of a falling D at [ps $hold] ps, tt" \
                   ".include \"[built char/tt/header.spice]\"" \
                   ".include \"[built extracted/fuv_dfrbp_1.spice]\"" \
                   "xdut q q_n clk d reset_b vdd vss fuv_dfrbp_1" \
                   "vvdd vdd 0 $vdd_tt" "vvss vss 0 0" "vreset reset_b 0 $vdd_tt" \
                   "vclk clk 0 pwl([join $clock { }])" "vd d 0 pwl([join $data { }])" \
                   "cq q 0 23.4f" "cqn q_n 0 23.4f" ".tran 1p 4n" \
                   ".control" "set num_threads=1" "run" \
                   "meas tran q_end find v(q) at=3.9n" ".endc" ".end"]
    set folder [file join $scratch plain_[ps $hold]]
    file mkdir $folder
    text::save [file join $folder hold.sp] "[join $lines \n]\n"
    set figures [ngspice::figures [ngspice::run $folder hold.sp]]
    ngspice::require $figures q_end hold.sp
    format %.2f [dict get $figures q_end]
}

# 65.2 ps before the edge, the Liberty value of the 3 by 3 tables less
# their 5 % allowance, the edge captures the new 0, and 60 ps before it
# the old 1 stays. The bench's boundary lies between the two, which a
# swapped edge (-94.8 ps) or a factor of 2 would leave.
test plain_deck_captures {plain_hold_fall -65.2e-12} 0.00
test plain_deck_holds {plain_hold_fall -60.0e-12} 1.20
test bench_between_plain {
    set value [once bench_hold_fall]
    expr {$value > -65.2e-12 && $value < -60.0e-12}
} 1

# A Liberty value of 200 ps, 260 ps after the boundary, leaves the
# boundary outside the narrow bracket, so the bisection runs again over
# the whole bracket and finds it within a step of either bracket.
test simulate_rerun_whole {
    global ff stated scratch
    set decks::trial_step $checks_point::step
    set check [lindex [lmap check [checks_point::bisections $ff] {
        if {[checks_point::key $check] ne {hold D fall} || [dict get $check stored] != 0} {
            continue
        }
        set check
    }] 0]
    set results [checks_point::simulate [common_tt] [list $check] \
                     [dict create {hold D fall} 200e-12] $stated 23.4e-15 \
                     [file join $scratch rerun_whole] 2]
    list [file exists [file join $scratch rerun_whole 00_hold_D_fall_whole check.sp]] \
        [expr {abs([lindex $results 0] - [once bench_hold_fall]) < 0.7e-12}]
} {1 1}

# The 3 by 3 tables of the fixture fail the row there, beyond 5 %.
test old_tables_fail {
    set liberty [checks_point::liberty_values $fixture fuv_dfrbp_1 $stated $card]
    set row [lindex [checks_point::compare [dict create {hold D fall} \
                         [dict get $liberty {hold D fall}]] [list [hold 0]] \
                         [list [once bench_hold_fall]]] 0]
    expr {[dict get $row ratio] > 1}
} 1

# ----------------------------------------------------------------------------
# Between grid points
# ----------------------------------------------------------------------------

# The tables are linear between 0.3294 and 1.3 ns, where the clock width
# bends. At 0.6408 ns on CLK the low width of the committed tt table
# lies about 20 ps below the cell's, beyond 5 %.
proc width_between {} {
    global ff card scratch root
    set slew 0.6408e-9
    set decks::trial_step $checks_point::step
    set bisections [lmap check [checks_point::bisections $ff] {
        if {[checks_point::key $check] ne {width CLK low}} {
            continue
        }
        set check
    }]
    set all [checks_point::liberty_values [file join $root lib fuvote_tt.lib] fuv_dfrbp_1 \
                 $slew $card]
    set liberty [dict create {width CLK low} [dict get $all {width CLK low}]]
    set results [checks_point::simulate [common_tt] $bisections $liberty $slew 23.4e-15 \
                     [file join $scratch width_between] 2]
    set row [lindex [checks_point::compare $liberty $bisections $results] 0]
    if {[dict get $row ratio] <= 1} {
        return within
    }
    format "Liberty %s ps, cell %s ps, allowed %s ps" [ps [dict get $row liberty]] \
        [ps [dict get $row cell]] [ps [dict get $row allowed]]
}
miss width_between_grid_points \
    "the CLK low width at 0.6408 ns lies between the check slews 0.3294 and 1.3 ns, where the linear tables are optimistic by more than 5 %" \
    {width_between} within {Liberty * ps, cell * ps, allowed * ps}
