# ============================================================================
# template_check.tcl    leaf cell layout checks against the ringed template
# ============================================================================

source [file join [file dirname [info script]] .. tech template.tcl]
source [file join [file dirname [info script]] magfile.tcl]

namespace eval template_check {

    # ------------------------------------------------------------------------
    # Layer groups
    # ------------------------------------------------------------------------

    # Magic stores every contact as a type of its own and writes no metal1
    # under it, so the contact types that carry metal1 are counted as metal1.
    variable metal1_layers {
        metal1 rmetal1 via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont
        ndiodecont pdiodecont schottkycont nemitterc varcontact
        ntapdiffcont ptapdiffcont hvndiffc hvpdiffc hvnsubdiffcont
        hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
    }

    variable ptap_layers {psubdiff psubdiffcont}
    variable ntap_layers {nsubdiff nsubdiffcont}
    variable nmos_layers {nmos ndiff ndiffc}
    variable pmos_layers {pmos pdiff pdiffc}

    variable unsupported_layers {
        hvnmos hvpmos hvnmosesd hvpmosesd varactor varcontact pvaractor
        hvndiff hvpdiff hvndiffc hvpdiffc
        ptapdiff ntapdiff ptapdiffcont ntapdiffcont
        hvpsubdiff hvnsubdiff hvpsubdiffcont hvnsubdiffcont
        hvptapdiff hvntapdiff hvptapdiffcont hvntapdiffcont
        pbasec nemitter nemitterc gemitterc hvnemitter hvnemitterc
        npolyres ppolyres xpolyres hvndiffres isodiffres hvisodiffres
        pdiode ndiode pdiodecont ndiodecont schottky schottkycont
    }
}

# ----------------------------------------------------------------------------
# Units and reporting
# ----------------------------------------------------------------------------

proc template_check::nm {um} {
    return [expr {round($um * 1000)}]
}

proc template_check::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc template_check::span {rect} {
    lassign $rect x1 y1 x2 y2
    return "[um $x1] [um $y1] [um $x2] [um $y2] um"
}

proc template_check::fail {rule text} {
    throw [list TEMPLATE_CHECK $rule] $text
}

proc template_check::report {cell text} {
    puts "template_check: $cell: $text"
}

# ----------------------------------------------------------------------------
# Layout reader
# ----------------------------------------------------------------------------

proc template_check::read_layout {path} {
    try {
        return [magfile::read $path]
    } trap MAGFILE {message options} {
        fail [lindex [dict get $options -errorcode] 1] $message
    }
}

# ----------------------------------------------------------------------------
# Rectangle geometry
# ----------------------------------------------------------------------------

proc template_check::inside {rect region} {
    lassign $rect x1 y1 x2 y2
    lassign $region left bottom right top
    return [expr {$x1 >= $left && $y1 >= $bottom && $x2 <= $right && $y2 <= $top}]
}

# True when the union of rects covers the region completely.
proc template_check::covers {rects region} {
    lassign $region left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    set touching {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $left || $x1 >= $right || $y2 <= $bottom || $y1 >= $top} {
            continue
        }
        lappend touching $rect
        foreach x [list $x1 $x2] {
            if {$x > $left && $x < $right} { lappend xs $x }
        }
        foreach y [list $y1 $y2] {
            if {$y > $bottom && $y < $top} { lappend ys $y }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set found 0
            foreach rect $touching {
                if {[inside [list $x1 $y1 $x2 $y2] $rect]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                return 0
            }
        }
    }
    return 1
}

# Edge of the full-width metal1 band that starts at y = start and grows
# upwards (step 1) or downwards (step -1).
proc template_check::band_edge {rects width start step} {
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend ys $y1 $y2
    }
    if {$step > 0} {
        set ys [lsort -integer -unique $ys]
    } else {
        set ys [lsort -integer -unique -decreasing $ys]
    }
    set edge $start
    foreach y $ys {
        if {($y - $edge) * $step <= 0} {
            continue
        }
        set slab [list 0 [expr {min($y, $edge)}] $width [expr {max($y, $edge)}]]
        if {![covers $rects $slab]} {
            break
        }
        set edge $y
    }
    return $edge
}

proc template_check::squared_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# ----------------------------------------------------------------------------
# Ring closure on the compressed grid
# ----------------------------------------------------------------------------

# Grid of the ring rects inside a frame one unit outside the cell and the
# rings. Cells of the grid lying under a ring rect are blocked.
proc template_check::ring_grid {rings width height} {
    set left 0
    set bottom 0
    set right $width
    set top $height
    foreach rect $rings {
        lassign $rect x1 y1 x2 y2
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }
    set xs [list [expr {$left - 1}] $left $right [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] $bottom $top [expr {$top + 1}]]
    return [magfile::grid $rings $xs $ys]
}

# Flood fill from the grid cells under the tile. The fill also steps
# diagonally, so two ring rects that meet only at a corner count as a gap.
proc template_check::enclosed {grid tile} {
    set xs      [dict get $grid xs]
    set ys      [dict get $grid ys]
    set blocked [dict get $grid covered]
    set columns [expr {[llength $xs] - 1}]
    set rows    [expr {[llength $ys] - 1}]
    lassign $tile x1 y1 x2 y2

    # start cells
    set queue {}
    set seen [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        if {[lindex $xs $i+1] <= $x1 || [lindex $xs $i] >= $x2} {
            continue
        }
        for {set j 0} {$j < $rows} {incr j} {
            if {[lindex $ys $j+1] <= $y1 || [lindex $ys $j] >= $y2} {
                continue
            }
            if {![dict exists $blocked $i,$j]} {
                lappend queue [list $i $j]
                dict set seen $i,$j 1
            }
        }
    }

    # fill
    for {set index 0} {$index < [llength $queue]} {incr index} {
        lassign [lindex $queue $index] i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $seen $next] || [dict exists $blocked $next]} {
                continue
            }
            dict set seen $next 1
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Returns the cell width in sites.
proc template_check::check_bbox {layout} {
    if {![dict exists $layout properties FIXED_BBOX]} {
        fail bbox "no FIXED_BBOX property"
    }
    set values [dict get $layout properties FIXED_BBOX]
    set tokens [regexp -all -inline {\S+} $values]
    set box {}
    foreach token $tokens {
        if {![regexp {^-?[0-9]+$} $token]} {
            break
        }
        scan $token %d value
        lappend box [magfile::file_nm $value [dict get $layout numerator] \
                         [dict get $layout denominator]]
    }
    if {[llength $tokens] != 4 || [llength $box] != 4 || "" in $box} {
        fail bbox "FIXED_BBOX must be four integers on the 1 nm grid,\
            got \"$values\""
    }
    lassign $box x1 y1 width height
    set site [nm $template::site_width]
    if {$x1 != 0 || $y1 != 0} {
        fail bbox "FIXED_BBOX must start at 0 0, got \"$values\""
    }
    if {$height != [nm $template::height]} {
        fail bbox "height [um $height] um is not the template height\
            [um [nm $template::height]] um"
    }
    if {$width <= 0 || $width % $site != 0} {
        fail bbox "width [um $width] um is not a whole number of\
            [um $site] um sites"
    }
    return [expr {$width / $site}]
}

proc template_check::check_rails {layout sites} {
    variable metal1_layers
    set width [nm [template::cell_width $sites]]
    set rects [magfile::rects $layout $metal1_layers]
    set rail  [nm $template::rail_width]
    set vss   [nm $template::vss_rail_y]
    set vdd   [nm $template::vdd_rail_y]
    set floor   [expr {$vss - $rail / 2}]
    set ceiling [expr {$vdd + $rail / 2}]

    # metal1 inside the cell
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $floor} {
            fail rails "metal1 at [span $rect] lies below the VSS rail"
        }
        if {$y2 > $ceiling} {
            fail rails "metal1 at [span $rect] lies above the VDD rail"
        }
        if {$x1 < 0 || $x2 > $width} {
            fail rails "metal1 at [span $rect] lies outside the cell width"
        }
    }

    # rail cover and width
    foreach {net low high inner step} [list \
            VSS $floor [expr {$floor + $rail}] [expr {$floor + $rail}] 1 \
            VDD [expr {$ceiling - $rail}] $ceiling [expr {$ceiling - $rail}] -1] {
        set band [list 0 $low $width $high]
        if {![covers $rects $band]} {
            fail rails "$net rail does not cover [span $band]"
        }
        set edge [band_edge $rects $width $inner $step]
        if {$edge != $inner} {
            fail rails "$net rail runs full width to y = [um $edge] um,\
                wider than [um $rail] um"
        }
    }
}

proc template_check::check_nwell {layout sites} {
    set width [nm [template::cell_width $sites]]
    set overhang [nm $template::nwell_overhang]
    set well [list [expr {-$overhang}] [nm $template::nwell_bottom] \
                  [expr {$width + $overhang}] [nm $template::nwell_top]]
    set rects [magfile::rects $layout nwell]
    foreach rect $rects {
        if {![inside $rect $well]} {
            fail nwell "nwell at [span $rect] lies outside [span $well]"
        }
    }
    if {![covers $rects $well]} {
        fail nwell "nwell does not fill [span $well]"
    }
}

proc template_check::check_select {layout sites} {
    variable unsupported_layers
    variable ptap_layers
    variable ntap_layers
    variable nmos_layers
    variable pmos_layers

    foreach layer [dict keys [dict get $layout layers]] {
        if {$layer in $unsupported_layers} {
            fail select "unsupported device layer $layer"
        }
    }

    set width [template::cell_width $sites]
    set regions [list \
        $ptap_layers "ptap band" \
            [list 0 $template::ptap_bottom $width $template::ptap_top] \
        $ntap_layers "ntap band" \
            [list 0 $template::ntap_bottom $width $template::ntap_top] \
        $pmos_layers "ntap ring interior" [template::ring_interior $sites n] \
        $nmos_layers "ptap ring interior" [template::ring_interior $sites p]]

    foreach {layers name region} $regions {
        set region [lmap value $region {nm $value}]
        foreach layer $layers {
            foreach rect [magfile::rects $layout $layer] {
                if {![inside $rect $region]} {
                    fail select "$layer at [span $rect] lies outside the\
                        $name [span $region]"
                }
            }
        }
    }
}

# Returns one line per transistor tile with its ring gap.
proc template_check::check_ring {layout sites} {
    variable ptap_layers
    variable ntap_layers
    set width  [nm [template::cell_width $sites]]
    set height [nm $template::height]
    set limit  [nm $template::device_gap]
    set lines  {}

    foreach {device tap} {nmos ptap pmos ntap} {
        set rings [magfile::rects $layout [set ${tap}_layers]]
        set grid  [ring_grid $rings $width $height]
        foreach tile [magfile::rects $layout $device] {
            if {![enclosed $grid $tile]} {
                fail ring "$device at [span $tile] is not inside a closed\
                    $tap ring"
            }

            set least Inf
            foreach rect $rings {
                set least [expr {min($least, [squared_distance $tile $rect])}]
            }
            set gap [expr {sqrt($least)}]
            set text [um $gap]
            if {$least < $limit * $limit} {
                # Round down when rounding would print the limit itself,
                # so that a failing gap never reads as 0.330.
                if {$text eq [um $limit]} {
                    set text [um [expr {floor($gap)}]]
                }
                fail ring "$device at [span $tile] is $text um from its\
                    $tap ring, under [um $limit] um"
            }
            lappend lines "gap: $device [span $tile]: $text um"
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc template_check::check_file {path} {
    set cell [file rootname [file tail $path]]
    try {
        set layout [read_layout $path]
        set sites  [check_bbox $layout]
    } trap TEMPLATE_CHECK {message options} {
        report $cell "[lindex [dict get $options -errorcode] 1]: $message"
        return 0
    }

    set failures {}
    set lines {}
    foreach rule {rails nwell select ring} {
        try {
            set result [check_$rule $layout $sites]
            if {$rule eq "ring"} {
                set lines $result
            }
        } trap TEMPLATE_CHECK {message} {
            lappend failures "$rule: $message"
        }
    }

    if {[llength $failures]} {
        foreach failure $failures {
            report $cell $failure
        }
        return 0
    }
    report $cell pass
    foreach line $lines {
        report $cell $line
    }
    return 1
}

proc template_check::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh template_check.tcl FILE.mag \[FILE.mag ...\]"
        return 2
    }
    set status 0
    foreach path $paths {
        if {![check_file $path]} {
            set status 1
        }
    }
    return $status
}

exit [template_check::main $argv]
