# ============================================================================
# def.tcl    DEF reader for placed and routed blocks
# ============================================================================

namespace eval def {
    variable orientations {N S E W FN FS FE FW}
}

proc def::fail {text} {
    throw {DEF parse} "def: $text"
}

# Tokens of a DEF file, with comments removed. Parentheses and semicolons
# are tokens of their own.
proc def::tokens {text} {
    set kept {}
    foreach line [split $text \n] {
        lappend kept [regsub {#.*$} $line ""]
    }
    return [regexp -all -inline {[^\s()\;]+|[()\;]} [join $kept \n]]
}

proc def::number {token what} {
    if {![string is integer -strict $token]} {
        fail "$what \"$token\" is not an integer"
    }
    return $token
}

# Statement at INDEX, up to its semicolon, and the index after it.
proc def::statement {tokens index} {
    set end [lsearch -exact -start $index $tokens ";"]
    if {$end < 0} {
        fail "statement at \"[lrange $tokens $index [expr {$index + 4}]]\" has no ;"
    }
    return [list [lrange $tokens $index [expr {$end - 1}]] [expr {$end + 1}]]
}

# Points "( x y )" in a statement, in database units.
proc def::points {words what} {
    set values {}
    foreach {open x y close} [lrange $words [lsearch -exact $words "("] end] {
        if {$open ne "(" || $close ne ")"} {
            fail "garbled point in $what"
        }
        lappend values [number $x "$what x"] [number $y "$what y"]
    }
    return $values
}

# Read a DEF file. Lengths come back in um. The result holds units, die,
# rows, components (name to master, status, x, y, orient), regions (name
# to boxes) and groups (name to region and members).
proc def::read {path} {
    variable orientations
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [::read $channel]
    close $channel
    set tokens [tokens $text]

    set units ""
    set die   ""
    set rows  {}
    set components [dict create]
    set regions    [dict create]
    set groups     [dict create]
    set index 0
    set count [llength $tokens]

    while {$index < $count} {
        set keyword [lindex $tokens $index]
        switch -- $keyword {
            UNITS {
                lassign [statement $tokens $index] words index
                if {[lrange $words 0 2] ne {UNITS DISTANCE MICRONS}} {
                    fail "garbled UNITS statement"
                }
                set units [number [lindex $words 3] "UNITS"]
            }
            DIEAREA {
                lassign [statement $tokens $index] words index
                set die [points $words DIEAREA]
            }
            ROW {
                lassign [statement $tokens $index] words index
                lassign $words - name site x y orient do columns by lines step dx dy
                if {$orient ni $orientations} {
                    fail "row $name has orientation \"$orient\""
                }
                if {$do ne "DO" || $by ne "BY" || $step ne "STEP"} {
                    fail "row $name has no DO ... BY ... STEP"
                }
                lappend rows [dict create name $name site $site \
                    x [number $x "row $name x"] y [number $y "row $name y"] \
                    orient $orient columns [number $columns "row $name count"] \
                    step [number $dx "row $name step"]]
            }
            COMPONENTS - REGIONS - GROUPS {
                lassign [statement $tokens $index] words index
                set expected [number [lindex $words 1] "$keyword count"]
                set found 0
                while {1} {
                    if {$index >= $count} {
                        fail "$keyword has no END"
                    }
                    if {[lindex $tokens $index] eq "END"} {
                        if {[lindex $tokens $index+1] ne $keyword} {
                            fail "$keyword ends with END [lindex $tokens $index+1]"
                        }
                        incr index 2
                        break
                    }
                    lassign [statement $tokens $index] words index
                    if {[lindex $words 0] ne "-"} {
                        fail "$keyword entry \"[lrange $words 0 3]\" does not start with -"
                    }
                    incr found
                    set name [lindex $words 1]
                    switch -- $keyword {
                        COMPONENTS {
                            set place [lsearch -regexp $words {^(PLACED|FIXED|COVER)$}]
                            if {$place < 0} {
                                fail "component $name is not placed"
                            }
                            lassign [lrange $words $place end] status open x y close orient
                            if {$open ne "(" || $close ne ")" || $orient ni $orientations} {
                                fail "component $name has a garbled placement"
                            }
                            dict set components $name [dict create \
                                master [lindex $words 2] status $status \
                                x [number $x "component $name x"] \
                                y [number $y "component $name y"] orient $orient]
                        }
                        REGIONS {
                            set corners [points [lrange $words 0 \
                                [expr {[lsearch -exact $words +] < 0 ? "end" : \
                                       [lsearch -exact $words +] - 1}]] "region $name"]
                            set boxes {}
                            foreach {x1 y1 x2 y2} $corners {
                                lappend boxes [list $x1 $y1 $x2 $y2]
                            }
                            dict set regions $name $boxes
                        }
                        GROUPS {
                            set plus [lsearch -exact $words +]
                            if {$plus < 0 || [lindex $words $plus+1] ne "REGION"} {
                                fail "group $name names no region"
                            }
                            dict set groups $name [dict create \
                                region [lindex $words $plus+2] \
                                members [lrange $words 2 [expr {$plus - 1}]]]
                        }
                    }
                }
                if {$found != $expected} {
                    fail "$keyword says $expected entries, holds $found"
                }
            }
            VIAS - PINS - NETS - SPECIALNETS - BLOCKAGES - NONDEFAULTRULES -
            PROPERTYDEFINITIONS {
                set end $index
                while {1} {
                    set end [lsearch -exact -start [expr {$end + 1}] $tokens END]
                    if {$end < 0} {
                        fail "$keyword has no END"
                    }
                    if {[lindex $tokens $end+1] eq $keyword} {
                        break
                    }
                }
                set index [expr {$end + 2}]
            }
            default {
                incr index
            }
        }
    }

    if {$units eq ""} {
        fail "$path has no UNITS DISTANCE MICRONS"
    }
    if {[llength $die] != 4} {
        fail "$path has no DIEAREA rectangle"
    }
    if {![dict size $components]} {
        fail "$path has no placed component"
    }

    # database units to um
    set scale [expr {1.0 / $units}]
    set die [lmap value $die {expr {$value * $scale}}]
    set rows [lmap row $rows {
        dict set row x [expr {[dict get $row x] * $scale}]
        dict set row y [expr {[dict get $row y] * $scale}]
        dict set row step [expr {[dict get $row step] * $scale}]
    }]
    dict for {name component} $components {
        dict set components $name x [expr {[dict get $component x] * $scale}]
        dict set components $name y [expr {[dict get $component y] * $scale}]
    }
    dict for {name boxes} $regions {
        dict set regions $name [lmap box $boxes {
            lmap value $box {expr {$value * $scale}}
        }]
    }
    return [dict create units $units die $die rows $rows \
        components $components regions $regions groups $groups]
}

# Bounding box of a component, in um, from its master's width and height.
proc def::box {component width height} {
    if {[dict get $component orient] in {E W FE FW}} {
        lassign [list $height $width] width height
    }
    set x [dict get $component x]
    set y [dict get $component y]
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Edge-to-edge distance of two boxes, 0 when they touch or overlap.
proc def::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
    set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
    return [expr {hypot($dx, $dy)}]
}
