# ============================================================================
# lef.tcl    cell LEF sizes and internal via obstructions
# ============================================================================

namespace eval lef {}

# Lines of a LEF text and the indices of one macro's MACRO and END lines.
proc lef::macro_span {text macro} {
    set lines  [split $text \n]
    set start  [lsearch -exact $lines "MACRO $macro"]
    set finish [lsearch -exact $lines "END $macro"]
    if {$start < 0 || $finish < $start} {
        error "lef: no MACRO $macro ... END $macro in the text"
    }
    return [list $lines $start $finish]
}

# Rectangle lines in Magic's LEF layout, in um.
proc lef::rect_line {rect} {
    if {[llength $rect] != 4} {
        error "lef: a cut needs four coordinates, got \"$rect\""
    }
    foreach value $rect {
        if {![string is double -strict $value]} {
            error "lef: cut coordinate \"$value\" is not a number"
        }
    }
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "lef: cut \"$rect\" has no area"
    }
    return [format "        RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2]
}

# The LEF text of one macro with the cuts added as an OBS on LAYER. The
# rectangles go at the end of the macro's OBS block, which is made when
# Magic wrote none. No cut leaves the text as it was.
proc lef::add_cut_obstructions {text macro layer cuts} {
    if {![llength $cuts]} {
        return $text
    }
    set block [list "      LAYER $layer ;"]
    foreach rect [lsort -real -index 1 [lsort -real -index 0 $cuts]] {
        lappend block [rect_line $rect]
    }

    lassign [macro_span $text $macro] lines start finish
    set obs [lsearch -exact [lrange $lines $start $finish] "  OBS"]
    if {$obs < 0} {
        set lines [linsert $lines $finish "  OBS" {*}$block "  END"]
        return [join $lines \n]
    }
    set obs [expr {$start + $obs}]
    set end [lsearch -exact [lrange $lines $obs $finish] "  END"]
    if {$end < 0} {
        error "lef: the OBS block of $macro has no END"
    }
    set lines [linsert $lines [expr {$obs + $end}] {*}$block]
    return [join $lines \n]
}

# Rectangles of LAYER in the OBS block of a macro, as lists of um.
proc lef::obstructions {text macro layer} {
    lassign [macro_span $text $macro] lines start finish
    set rects {}
    set inside 0
    set current ""
    foreach line [lrange $lines $start $finish] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            OBS   { set inside 1 }
            END   { set inside 0 }
            LAYER { set current [lindex $words 1] }
            RECT {
                if {$inside && $current eq $layer} {
                    lappend rects [lrange $words 1 4]
                }
            }
        }
    }
    return $rects
}

# Width and height of a macro, in um, from its SIZE statement.
proc lef::size {text macro} {
    lassign [macro_span $text $macro] lines start finish
    foreach line [lrange $lines $start $finish] {
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]
                && [string is double -strict $width]
                && [string is double -strict $height]} {
            return [list $width $height]
        }
    }
    error "lef: MACRO $macro has no SIZE"
}
