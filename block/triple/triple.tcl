# ============================================================================
# triple.tcl    writes triple.mag, one voted bit placed as in tmr8
# ============================================================================
#
# Run from the project's root as: tclsh block/triple/triple.tcl ?OUTPUT?
# (default block/triple/triple.mag).

namespace eval triple {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # FuvSite and row, in the 10 nm units of the file
    variable site   48
    variable height 630
    variable width  51

    # Rows from the bottom, N and FS in turn as in tmr8. Each copy row
    # holds its filter and flip-flop between end caps, and the band rows
    # between copies hold only the voter and fill.
    variable rows {
        a       {fuv_tap fuv_tfilt_1 fuv_dfrbp_1 fuv_tap}
        band_ab {fuv_tap fuv_maj3_1 fill fuv_tap}
        b       {fuv_tap fuv_tfilt_1 fuv_dfrbp_1 fuv_tap}
        band_bc {fuv_tap fill fuv_tap}
        c       {fuv_tap fuv_tfilt_1 fuv_dfrbp_1 fuv_tap}
    }
    variable names {fuv_tfilt_1 filt fuv_dfrbp_1 flop fuv_maj3_1 vote}
}

# Header fields of a committed cell: timestamp, and FIXED_BBOX in the
# 10 nm units of the file.
proc triple::cell {master} {
    variable root
    set path [file join $root cells $master $master.mag]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^timestamp (\d+)$} $text -> timestamp]
        || ![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> width height]} {
        error "triple: $path has no timestamp or FIXED_BBOX"
    }
    set scale 1
    if {[regexp -line {^magscale 1 (\d+)$} $text -> divisor]} {
        set scale $divisor
    }
    return [dict create timestamp $timestamp width [expr {$width / $scale}] \
                height [expr {$height / $scale}]]
}

# One use of master, flipped in FS rows, with sites fill copies when given.
proc triple::use {master name x row {sites 0}} {
    variable site
    variable height
    set cell [cell $master]
    set lines [list "use $master  $name"]
    if {$sites > 1} {
        lappend lines "array 0 [expr {$sites - 1}] $site 0 0 $height"
    }
    lappend lines "timestamp [dict get $cell timestamp]"
    set y [expr {$row * $height}]
    if {$row % 2} {
        lappend lines "transform 1 0 $x 0 -1 [expr {$y + $height}]"
    } else {
        lappend lines "transform 1 0 $x 0 1 $y"
    }
    lappend lines "box -24 -25 [expr {[dict get $cell width] + 24}] [expr {$height + 25}]"
    return $lines
}

proc triple::write {path} {
    variable rows
    variable names
    variable site
    variable width
    set lines {magic {tech ihp-sg13g2} {timestamp 1797840000}}
    set row 0
    foreach {label masters} $rows {
        set used 0
        foreach master $masters {
            if {$master ne "fill"} {
                incr used [expr {[dict get [cell $master] width] / $site}]
            }
        }
        set x 0
        set side left
        foreach master $masters {
            if {$master eq "fill"} {
                set sites [expr {$width - $used}]
                lappend lines {*}[use fuv_fill fill_$label $x $row $sites]
                incr x [expr {$sites * $site}]
                continue
            }
            if {$master eq "fuv_tap"} {
                set name tap_${label}_$side
                set side right
            } elseif {$label in {a b c}} {
                set name [dict get $names $master]_$label
            } else {
                set name [dict get $names $master]
            }
            lappend lines {*}[use $master $name $x $row]
            incr x [dict get [cell $master] width]
        }
        if {$x != $width * $site} {
            error "triple: row $label is $x units wide, not [expr {$width * $site}]"
        }
        incr row
    }
    lappend lines "<< properties >>" "string generator block/triple/triple.tcl" "<< end >>" ""
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set output [expr {[llength $argv] ? [lindex $argv 0] : [file join $triple::root block triple triple.mag]}]
    if {[catch {triple::write $output} message]} {
        puts stderr $message
        exit 1
    }
}
