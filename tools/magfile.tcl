# ============================================================================
# magfile.tcl    Magic .mag reader and rectangle geometry
# ============================================================================

namespace eval magfile {}

# Integer nanometres of a file coordinate, or "" when the magscale puts it
# off the 1 nm grid.
proc magfile::file_nm {value numerator denominator} {
    set scaled [expr {$value * 10 * $numerator}]
    if {$scaled % $denominator != 0} {
        return ""
    }
    return [expr {$scaled / $denominator}]
}

# Read a leaf .mag file. Rectangles come back in integer nanometres, as
# {x1 y1 x2 y2}, under their layer name. Errors carry the code
# {MAGFILE read} or {MAGFILE parse}.
proc magfile::read {path} {
    try {
        set channel [open $path r]
        try {
            set text [::read $channel]
        } finally {
            close $channel
        }
    } on error {message options} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        throw {MAGFILE read} "cannot read $path: $message"
    }

    if {[string trim $text] eq ""} {
        throw {MAGFILE parse} "$path is empty"
    }
    set lines [split [string trimright $text \n] \n]

    set numerator   1
    set denominator 1
    set tech        ""
    set section     header
    set layers      [dict create]
    set properties  [dict create]
    set number      0

    foreach line $lines {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        if {$number == 1} {
            if {$line ne "magic"} {
                throw {MAGFILE parse} "$where: first line must be \"magic\""
            }
            continue
        }
        if {$section eq "end"} {
            if {[llength $words]} {
                throw {MAGFILE parse} "$where: text after << end >>"
            }
            continue
        }
        if {![llength $words]} {
            continue
        }

        # section headers
        if {$keyword eq "<<"} {
            if {![regexp {^<< (\S+) >>$} $line -> section]} {
                throw {MAGFILE parse} "$where: garbled section line \"$line\""
            }
            continue
        }
        if {$keyword eq "use"} {
            throw {MAGFILE parse} "$where: subcell \"use\" is not supported in a leaf cell"
        }

        # header lines
        if {$section eq "header"} {
            switch -- $keyword {
                tech {
                    if {$words ne {tech ihp-sg13g2}} {
                        throw {MAGFILE parse} "$where: tech must be ihp-sg13g2, got \"$line\""
                    }
                    set tech [lindex $words 1]
                    continue
                }
                magscale {
                    if {[llength $words] != 3 ||
                        ![regexp {^[1-9][0-9]*$} [lindex $words 1]] ||
                        ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                        throw {MAGFILE parse} "$where: garbled magscale line \"$line\""
                    }
                    scan [lrange $words 1 2] {%d %d} numerator denominator
                    continue
                }
                timestamp {
                    if {[llength $words] != 2 ||
                        ![regexp {^[0-9]+$} [lindex $words 1]]} {
                        throw {MAGFILE parse} "$where: garbled timestamp line \"$line\""
                    }
                    continue
                }
            }
        }

        # geometry, labels and properties
        switch -- $keyword {
            rect {
                if {$section in {header labels properties}} {
                    throw {MAGFILE parse} "$where: rect outside a layer section"
                }
                if {[llength $words] != 5} {
                    throw {MAGFILE parse} "$where: rect needs four integers, got \"$line\""
                }
                set rect {}
                foreach token [lrange $words 1 4] {
                    if {![regexp {^-?[0-9]+$} $token]} {
                        throw {MAGFILE parse} "$where: rect needs four integers, got \"$line\""
                    }
                    scan $token %d value
                    set value [magfile::file_nm $value $numerator $denominator]
                    if {$value eq ""} {
                        throw {MAGFILE parse} "$where: coordinate $token is off the 1 nm grid"
                    }
                    lappend rect $value
                }
                lassign $rect x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    throw {MAGFILE parse} "$where: rect has no area \"$line\""
                }
                if {$section ne "checkpaint"} {
                    dict lappend layers $section $rect
                }
            }
            flabel - rlabel - port {
                if {$section ne "labels"} {
                    throw {MAGFILE parse} "$where: $keyword outside << labels >>"
                }
            }
            string {
                if {$section ne "properties" ||
                    ![regexp {^string\s+(\S+)\s*(.*)$} $line -> key value]} {
                    throw {MAGFILE parse} "$where: garbled property line \"$line\""
                }
                dict set properties $key [string trim $value]
            }
            default {
                throw {MAGFILE parse} "$where: cannot parse \"$line\""
            }
        }
    }

    if {$section ne "end"} {
        throw {MAGFILE parse} "$path: no << end >> line after line $number"
    }
    if {$tech eq ""} {
        throw {MAGFILE parse} "$path: no tech line"
    }
    return [dict create numerator $numerator denominator $denominator \
                layers $layers properties $properties]
}

proc magfile::rects {layout names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layout layers $name]} {
            lappend rects {*}[dict get $layout layers $name]
        }
    }
    return $rects
}

# ----------------------------------------------------------------------------
# Union geometry on the compressed grid
# ----------------------------------------------------------------------------

# Compressed grid of the distinct x and y coordinates of rects (and of any
# extra coordinates given), with the grid cells under a rect marked covered.
proc magfile::grid {rects {xs {}} {ys {}}} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    set covered [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }
    return [dict create xs $xs ys $ys covered $covered]
}

# Area (nm2) and perimeter (nm) of the union of rectangles.
proc magfile::area_perimeter {rects} {
    set grid    [grid $rects]
    set xs      [dict get $grid xs]
    set ys      [dict get $grid ys]
    set covered [dict get $grid covered]

    set area 0
    set perimeter 0
    dict for {key -} $covered {
        lassign [split $key ,] i j
        set width  [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        if {![dict exists $covered [expr {$i - 1}],$j]} { incr perimeter $height }
        if {![dict exists $covered [expr {$i + 1}],$j]} { incr perimeter $height }
        if {![dict exists $covered $i,[expr {$j - 1}]]} { incr perimeter $width }
        if {![dict exists $covered $i,[expr {$j + 1}]]} { incr perimeter $width }
    }
    return [list $area $perimeter]
}
