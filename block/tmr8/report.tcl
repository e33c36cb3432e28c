# ============================================================================
# report.tcl    tmr8 floorplan, fences and cross-copy distances from DEF
# ============================================================================
#
# Run as: tclsh block/tmr8/report.tcl [-cells fuvote|kit] BLOCK.def CELL.lef ...

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools def.tcl]
source [file join $root tools lef.tcl]
source [file join $root tools text.tcl]

namespace eval report {
    # least band between two copy regions, um
    variable band_limit  5.0

    # fill, end cap and flip-flop masters of each cell set
    variable sets {
        fuvote  {fillers {fuv_fill}                    endcap fuv_tap flop fuv_dfrbp_1}
        kit     {fillers {sg13g2_fill_1 sg13g2_fill_2} endcap {}      flop sg13g2_dfrbp_1}
    }
    # cells that belong to one copy and must stay in its fence
    variable copy_cell   {^(flop|filt|clkbuf|rstbuf)_([a-z])_[0-9]+$}
    variable flop_name   {^flop_([a-z])_([0-9]+)$}
}

# Width and height of every master that the block uses.
proc report::sizes {design lefs} {
    set sizes [dict create]
    set texts [lmap path $lefs {text::load $path "report: cannot read"}]
    dict for {name component} [dict get $design components] {
        set master [dict get $component master]
        if {[dict exists $sizes $master]} {
            continue
        }
        foreach text $texts {
            if {[catch {lef::size $text $master} size] == 0} {
                dict set sizes $master $size
                break
            }
        }
        if {![dict exists $sizes $master]} {
            error "report: no LEF gives the size of $master"
        }
    }
    return $sizes
}

proc report::inside {box region} {
    lassign $box x1 y1 x2 y2
    lassign $region rx1 ry1 rx2 ry2
    set slack 1e-6
    return [expr {$x1 >= $rx1 - $slack && $y1 >= $ry1 - $slack
                  && $x2 <= $rx2 + $slack && $y2 <= $ry2 + $slack}]
}

# Figures of a placed block, as a dict. Errors name every cell outside
# its copy's fence and every band under the limit.
proc report::figures {design sizes {cells fuvote}} {
    variable band_limit
    variable sets
    variable copy_cell
    variable flop_name

    if {![dict exists $sets $cells]} {
        error "report: no cell set $cells, expected one of [join [dict keys $sets] {, }]"
    }
    set fillers [dict get $sets $cells fillers]
    set endcap  [dict get $sets $cells endcap]
    set flop    [dict get $sets $cells flop]
    set components [dict get $design components]
    set regions    [dict get $design regions]
    set rows       [dict get $design rows]
    if {![llength $rows]} {
        error "report: the DEF has no ROW"
    }

    # boxes
    set boxes [dict create]
    dict for {name component} $components {
        lassign [dict get $sizes [dict get $component master]] width height
        dict set boxes $name [def::box $component $width $height]
    }

    # core from the rows, each as high as the flip-flop
    if {![dict exists $sizes $flop]} {
        error "report: the DEF holds no $flop"
    }
    set row_height [lindex [dict get $sizes $flop] 1]
    set core_x1 Inf
    set core_y1 Inf
    set core_x2 -Inf
    set core_y2 -Inf
    set orients [dict create]
    foreach row $rows {
        set x [dict get $row x]
        set y [dict get $row y]
        set core_x1 [expr {min($core_x1, $x)}]
        set core_y1 [expr {min($core_y1, $y)}]
        set core_x2 [expr {max($core_x2, $x + [dict get $row columns] * [dict get $row step])}]
        set core_y2 [expr {max($core_y2, $y + $row_height)}]
        dict incr orients [dict get $row orient]
    }
    set core_area [expr {($core_x2 - $core_x1) * ($core_y2 - $core_y1)}]

    # cells per master
    set counts [dict create]
    set areas  [dict create]
    dict for {name component} $components {
        set master [dict get $component master]
        lassign [dict get $sizes $master] width height
        dict incr counts $master
        if {![dict exists $areas $master]} {
            dict set areas $master 0.0
        }
        dict set areas $master [expr {[dict get $areas $master] + $width * $height}]
    }
    set logic_area  0.0
    set logic_cells 0
    dict for {master area} $areas {
        if {$master ni [list {*}$fillers $endcap]} {
            set logic_area [expr {$logic_area + $area}]
            incr logic_cells [dict get $counts $master]
        }
    }

    # fences
    set problems {}
    dict for {name box} $boxes {
        if {![regexp $copy_cell $name -> kind copy]} {
            continue
        }
        if {![dict exists $regions region_$copy]} {
            lappend problems "$name: no region region_$copy"
            continue
        }
        set held 0
        foreach region [dict get $regions region_$copy] {
            if {[inside $box $region]} {
                set held 1
            }
        }
        if {!$held} {
            lappend problems "$name lies outside region_$copy"
        }
    }

    # bands between regions
    set bands {}
    set names [lsort [dict keys $regions]]
    foreach first $names {
        foreach second $names {
            if {[string compare $first $second] >= 0} {
                continue
            }
            set least Inf
            foreach a [dict get $regions $first] {
                foreach b [dict get $regions $second] {
                    set least [expr {min($least, [def::distance $a $b])}]
                }
            }
            lappend bands [list $first $second $least]
            if {$least < $band_limit - 1e-6} {
                lappend problems [format "band between %s and %s is %.2f um, under %.1f um" \
                    $first $second $least $band_limit]
            }
        }
    }
    if {![llength $bands]} {
        lappend problems "the DEF has fewer than two regions"
    }

    # flip-flops: orientations and the closest copies of each bit
    set flop_orients [dict create]
    set bits [dict create]
    dict for {name component} $components {
        if {[dict get $component master] ne $flop} {
            continue
        }
        dict incr flop_orients [dict get $component orient]
        if {[regexp $flop_name $name -> copy bit]} {
            dict set bits $bit $copy $name
        }
    }
    set closest {}
    foreach bit [lsort -integer [dict keys $bits]] {
        set copies [dict get $bits $bit]
        if {[dict size $copies] < 2} {
            lappend problems "bit $bit has fewer than two flip-flop copies"
            continue
        }
        set best {}
        foreach first [lsort [dict keys $copies]] {
            foreach second [lsort [dict keys $copies]] {
                if {[string compare $first $second] >= 0} {
                    continue
                }
                set a [dict get $copies $first]
                set b [dict get $copies $second]
                set gap [def::distance [dict get $boxes $a] [dict get $boxes $b]]
                if {![llength $best] || $gap < [lindex $best 2]} {
                    set best [list $a $b $gap]
                }
            }
        }
        lappend closest [list $bit {*}$best]
    }
    if {![llength $closest]} {
        lappend problems "the DEF holds no flip-flop named flop_COPY_BIT"
    }

    if {[llength $problems]} {
        error "report: [join $problems {; }]"
    }
    return [dict create \
        die [dict get $design die] \
        core [list $core_x1 $core_y1 $core_x2 $core_y2] \
        rows [llength $rows] row_orients $orients \
        regions $regions bands $bands \
        counts $counts areas $areas \
        utilisation [expr {$logic_area / $core_area}] \
        logic_cells $logic_cells logic_area $logic_area \
        flop_orients $flop_orients closest $closest]
}

proc report::text {figures source} {
    set lines [list "# placement report, written by block/tmr8/report.tcl from $source" ""]
    lassign [dict get $figures die] x1 y1 x2 y2
    lappend lines [format "%-28s %.2f by %.2f um" die [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    lassign [dict get $figures core] x1 y1 x2 y2
    lappend lines [format "%-28s %.2f by %.2f um at (%.2f, %.2f)" core \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
    set orients [lmap {orient count} [dict get $figures row_orients] {list $count $orient}]
    lappend lines [format "%-28s %d (%s)" rows [dict get $figures rows] [join $orients {, }]]
    lappend lines [format "%-28s %.1f %%" utilisation [expr {100 * [dict get $figures utilisation]}]]
    lappend lines [format "%-28s %d cells %.2f um2" "cells without fill" \
        [dict get $figures logic_cells] [dict get $figures logic_area]]
    lappend lines ""
    dict for {name boxes} [dict get $figures regions] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend lines [format "%-28s (%.2f, %.2f) to (%.2f, %.2f) um" \
                "region $name" $x1 $y1 $x2 $y2]
        }
    }
    foreach band [dict get $figures bands] {
        lassign $band first second gap
        lappend lines [format "%-28s %.2f um" "band $first $second" $gap]
    }
    lappend lines ""
    dict for {master count} [dict get $figures counts] {
        lappend lines [format "%-28s %4d cells %9.2f um2" "master $master" $count \
            [dict get $figures areas $master]]
    }
    set orients [lmap {orient count} [dict get $figures flop_orients] {list $count $orient}]
    lappend lines [format "%-28s %s" "flip-flop orientations" [join $orients {, }]]
    lappend lines ""
    set least {}
    foreach entry [dict get $figures closest] {
        lassign $entry bit a b gap
        lappend lines [format "%-28s %.2f um (%s, %s)" "closest copies bit $bit" $gap $a $b]
        if {![llength $least] || $gap < [lindex $least 3]} {
            set least $entry
        }
    }
    lassign $least bit a b gap
    lappend lines [format "%-28s %.2f um (%s, %s)" "closest copies" $gap $a $b]
    return [join $lines \n]
}

proc report::main {arguments} {
    set usage "report: usage: tclsh block/tmr8/report.tcl \[-cells fuvote|kit\] BLOCK.def CELL.lef ..."
    set cells fuvote
    if {[lindex $arguments 0] eq "-cells"} {
        set cells [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        error $usage
    }
    set path [lindex $arguments 0]
    set design [def::read $path]
    set sizes  [sizes $design [lrange $arguments 1 end]]
    puts [text [figures $design $sizes $cells] $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
