# ============================================================================
# compare.tcl    tmr8 against its kit-cell twin, side by side
# ============================================================================
#
# Run as: tclsh block/tmr8/compare.tcl BLOCK_FOLDER TWIN_FOLDER
# Each folder holds report.txt, timing_tt.txt and timing_ss.txt.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
            tools text.tcl]

namespace eval compare {
    variable corners {tt ss}
}

# The one line of text that matches pattern, as its captured groups.
proc compare::line {text pattern source} {
    set matches [regexp -all -line $pattern $text]
    if {$matches != 1} {
        error "compare: $source has $matches lines matching {$pattern}, expected 1"
    }
    return [lrange [regexp -inline -line $pattern $text] 1 end]
}

# Areas, counts and utilisation from a placement report.
proc compare::placement {path} {
    set text [text::load $path "compare: cannot read"]
    set number {([0-9]+\.[0-9]+)}
    lassign [line $text "^die +$number by $number um\$" $path] width height
    set figures [dict create die [expr {$width * $height}]]
    lassign [line $text "^core +$number by $number um at " $path] width height
    dict set figures core [expr {$width * $height}]
    lassign [line $text "^cells without fill +(\[0-9\]+) cells $number um2\$" $path] cells area
    dict set figures cells $cells
    dict set figures cell_area $area
    set instances 0
    foreach {- count} [regexp -all -inline -line {^master \S+ +([0-9]+) cells } $text] {
        incr instances $count
    }
    if {$instances == 0} {
        error "compare: $path lists no master"
    }
    dict set figures instances $instances
    return $figures
}

# Least period, hold slack and leakage from a timing log, which must have
# run to its end.
proc compare::timing {path} {
    set text [text::load $path "compare: cannot read"]
    line $text {^timing: end$} $path
    set number {(-?[0-9]+\.[0-9]+)}
    set figures [dict create]
    dict set figures period [lindex [line $text "^timing: least period $number ns, to \\S+\$" $path] 0]
    dict set figures hold   [lindex [line $text "^timing: hold slack $number ns, at \\S+\$" $path] 0]
    dict set figures leakage [lindex [line $text "^timing: leakage $number nW\$" $path] 0]
    return $figures
}

proc compare::figures {folder} {
    variable corners
    set figures [placement [file join $folder report.txt]]
    foreach corner $corners {
        dict set figures $corner [timing [file join $folder timing_$corner.txt]]
    }
    return $figures
}

proc compare::text {block twin} {
    set rows [list \
        [list "die area, um2"        %.2f [dict get $block die]          [dict get $twin die]] \
        [list "core area, um2"       %.2f [dict get $block core]         [dict get $twin core]] \
        [list "cell area, um2"       %.2f [dict get $block cell_area]    [dict get $twin cell_area]] \
        [list "cells without fill"   %d   [dict get $block cells]        [dict get $twin cells]] \
        [list "instances"            %d   [dict get $block instances]    [dict get $twin instances]] \
        [list "least period tt, ns"  %.3f [dict get $block tt period]    [dict get $twin tt period]] \
        [list "least period ss, ns"  %.3f [dict get $block ss period]    [dict get $twin ss period]] \
        [list "hold slack ss, ns"    %.3f [dict get $block ss hold]      [dict get $twin ss hold]] \
        [list "leakage tt, nW"       %.2f [dict get $block tt leakage]   [dict get $twin tt leakage]]]
    set lines [list "# tmr8 against its kit-cell twin, written by block/tmr8/compare.tcl" ""]
    lappend lines [format "%-22s %10s %10s %8s" figure tmr8 tmr8_kit ratio]
    foreach row $rows {
        lassign $row name form ours theirs
        if {$theirs <= 0} {
            error "compare: $name of the twin is $theirs, no ratio"
        }
        lappend lines [format "%-22s %10s %10s %8.2f" $name [format $form $ours] \
                           [format $form $theirs] [expr {double($ours) / $theirs}]]
    }
    return [join $lines \n]
}

proc compare::main {arguments} {
    if {[llength $arguments] != 2} {
        error "compare: usage: tclsh block/tmr8/compare.tcl BLOCK_FOLDER TWIN_FOLDER"
    }
    lassign $arguments block twin
    puts [text [figures $block] [figures $twin]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
