# ============================================================================
# spacing.tcl    distances between redundant storage nodes
# ============================================================================

set spacing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $spacing_root tools magfile.tcl]
source [file join $spacing_root tools def.tcl]
source [file join $spacing_root tools text.tcl]
unset spacing_root

namespace eval spacing {
    # least distance between storage diffusions of two copies, um
    variable rule_um 5.0

    # storage nodes of each master, and the instance prefix of each
    variable nodes   {fuv_dfrbp_1 {m m_n s s_n} fuv_tfilt_1 {guard}}
    variable kinds   {flop fuv_dfrbp_1 filt fuv_tfilt_1}
    variable copies  {a b c}

    # diffusion and gate layers of a transistor
    variable active  {ndiff pdiff ndiffc pdiffc nmos pmos}
}

proc spacing::fail {text} {
    throw {SPACING} "spacing: $text"
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Extract each leaf .mag with Magic in folder, so that the storage nets
# labelled in the layout carry their names. Returns master to .ext path.
proc spacing::extract {folder paths} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir $folder
    set script {}
    set results [dict create]
    foreach path $paths {
        set master [file rootname [file tail $path]]
        file copy -force $path [file join $folder $master.mag]
        file delete -force [file join $folder $master.ext]
        lappend script "load $master" "extract all"
        dict set results $master [file join $folder $master.ext]
    }
    lappend script "quit -noprompt"
    text::save [file join $folder extract.tcl] [join $script \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl 2>@1} output]
    cd $here
    text::save [file join $folder extract.log] $output
    dict for {master ext} $results {
        if {![file isfile $ext]} {
            fail "Magic wrote no extraction of $master (see [file join $folder extract.log])"
        }
    }
    return $results
}

# Devices of a Magic .ext file as {type x y gate channel} in nm, x and y
# being the lower-left corner of the gate, and the grid unit in nm.
proc spacing::read_ext {path} {
    set text [text::load $path "spacing: cannot read"]
    set unit ""
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^scale\s} $line]} {
            if {![regexp {^scale\s+\d+\s+\d+\s+([0-9.]+)$} $line -> lambda]} {
                fail "$path line $number: garbled scale line"
            }
            set unit [expr {$lambda * 10.0}]
        }
        if {![regexp {^device\s} $line]} {
            continue
        }
        if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} \
                  $line -> type x y rest]} {
            fail "$path line $number: garbled device line"
        }
        set names [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $names] < 4} {
            fail "$path line $number: a device needs a substrate, a gate and two channel ends"
        }
        set names [lmap name $names {string range $name 1 end-1}]
        lappend devices [list $type $x $y [lindex $names 1] [lrange $names 2 end]]
    }
    if {$unit eq ""} {
        fail "$path has no scale line"
    }
    return [list $unit [lmap device $devices {
        lassign $device type x y gate channel
        list $type [expr {round($x * $unit)}] [expr {round($y * $unit)}] $gate $channel
    }]]
}

# Connected islands of diffusion, each a list of rects in nm. Two rects
# join when they overlap or share an edge of some length.
proc spacing::islands {layout} {
    variable active
    set rects [magfile::rects $layout $active]
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $rects $first] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $rects $second] bx1 by1 bx2 by2
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_x >= 0 && $overlap_y >= 0 && ($overlap_x > 0 || $overlap_y > 0)} {
                set root_a [find_root parent $first]
                set root_b [find_root parent $second]
                set parent($root_a) $root_b
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [find_root parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc spacing::find_root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

# Rects of the islands of every transistor with a channel end on each
# storage node, as a dict of node to rects in the cell's own nm.
proc spacing::node_rects {master mag ext nodes} {
    try {
        set layout [magfile::read $mag]
    } trap {MAGFILE} message {
        fail $message
    }
    set islands [islands $layout]
    lassign [read_ext $ext] unit devices
    set result [dict create]
    foreach node $nodes {
        set rects {}
        set drivers 0
        foreach device $devices {
            lassign $device type x y gate channel
            if {$node ni $channel} {
                continue
            }
            incr drivers
            set inside [expr {$unit / 2.0}]
            set found ""
            foreach island $islands {
                foreach rect $island {
                    lassign $rect x1 y1 x2 y2
                    if {$x + $inside > $x1 && $x + $inside < $x2
                        && $y + $inside > $y1 && $y + $inside < $y2} {
                        set found $island
                        break
                    }
                }
                if {$found ne ""} {
                    break
                }
            }
            if {$found eq ""} {
                fail "$master: the $type at ($x, $y) nm lies on no diffusion"
            }
            foreach rect $found {
                if {$rect ni $rects} {
                    lappend rects $rect
                }
            }
        }
        if {!$drivers} {
            fail "$master: storage node $node has no driving device"
        }
        dict set result $node [merge $rects]
    }
    return $result
}

# The same area as few rects: runs of covered grid cells along x in each
# band of y, then equal runs of neighbouring bands joined.
proc spacing::merge {rects} {
    set grid [magfile::grid $rects]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set covered [dict get $grid covered]
    set open [dict create]
    set merged {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set runs {}
        set start ""
        for {set i 0} {$i <= [llength $xs] - 1} {incr i} {
            if {[dict exists $covered $i,$j]} {
                if {$start eq ""} {
                    set start $i
                }
            } elseif {$start ne ""} {
                lappend runs [list [lindex $xs $start] [lindex $xs $i]]
                set start ""
            }
        }
        set next [dict create]
        foreach run $runs {
            if {[dict exists $open $run]} {
                dict set next $run [dict get $open $run]
                dict unset open $run
            } else {
                dict set next $run [lindex $ys $j]
            }
        }
        dict for {run bottom} $open {
            lassign $run x1 x2
            lappend merged [list $x1 $bottom $x2 [lindex $ys $j]]
        }
        set open $next
    }
    dict for {run bottom} $open {
        lassign $run x1 x2
        lappend merged [list $x1 $bottom $x2 [lindex $ys end]]
    }
    return [lsort -index 1 -integer [lsort -index 0 -integer $merged]]
}

# Check that the extracted netlist of signoff gives each storage node the
# same driving transistors, by model, as Magic's extraction.
proc spacing::check_drivers {text master ext nodes} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$master\\s"]
    if {$start < 0} {
        fail "the netlist has no subcircuit $master"
    }
    set end [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    if {$end < 0} {
        fail "subcircuit $master has no .ends"
    }
    lassign [read_ext $ext] unit devices
    foreach node $nodes {
        set netlist {}
        foreach line [lrange $lines $start+1 $end-1] {
            set words [regexp -all -inline {\S+} $line]
            if {[regexp -nocase {^[xm]} $line] && [llength $words] >= 6
                && $node in [list [lindex $words 1] [lindex $words 3]]} {
                lappend netlist [lindex $words 5]
            }
        }
        set layout [lmap device $devices {
            if {$node ni [lindex $device 4]} continue
            lindex $device 0
        }]
        if {[lsort $netlist] ne [lsort $layout]} {
            fail "$master: node $node has drivers {[lsort $netlist]} in the netlist but {[lsort $layout]} in the layout"
        }
    }
}

# ----------------------------------------------------------------------------
# Placements
# ----------------------------------------------------------------------------

# Instances of a hierarchical .mag as name to {master transform}, the
# transform {a b c d e f} taking the child's nm to the parent's.
proc spacing::mag_placements {path} {
    set text [text::load $path "spacing: cannot read"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "$path: first line must be \"magic\""
    }
    set numerator 1
    set denominator 1
    set placements [dict create]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        switch -- [lindex $words 0] {
            magic - tech - timestamp - box - rect - string - "" {}
            magscale {
                if {![regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                    fail "$where: garbled magscale line"
                }
            }
            << {
                if {![regexp {^<< \S+ >>$} $line]} {
                    fail "$where: garbled section line"
                }
                set current ""
            }
            use {
                if {[llength $words] != 3} {
                    fail "$where: garbled use line"
                }
                set current [lindex $words 2]
                if {[dict exists $placements $current]} {
                    fail "$where: instance $current is used twice"
                }
                dict set placements $current [list [lindex $words 1] ""]
            }
            array {
                if {$current eq "" || ![regexp {^array( -?\d+){6}$} $line]} {
                    fail "$where: garbled array line"
                }
            }
            transform {
                if {$current eq "" || ![regexp {^transform( -?\d+){6}$} $line]} {
                    fail "$where: garbled transform line"
                }
                lassign [lrange $words 1 end] a b c d e f
                foreach value [list $a $b $d $e] {
                    if {$value ni {-1 0 1}} {
                        fail "$where: transform scales the cell"
                    }
                }
                set c [magfile::file_nm $c $numerator $denominator]
                set f [magfile::file_nm $f $numerator $denominator]
                if {$c eq "" || $f eq ""} {
                    fail "$where: transform is off the 1 nm grid"
                }
                dict set placements $current [list [lindex [dict get $placements $current] 0] \
                                                  [list $a $b $c $d $e $f]]
            }
            default {
                fail "$where: cannot parse \"$line\""
            }
        }
    }
    dict for {name placement} $placements {
        if {[lindex $placement 1] eq ""} {
            fail "$path: instance $name has no transform"
        }
    }
    return $placements
}

# Instances of a DEF as name to {master transform}. sizes gives each
# master's width and height in nm.
proc spacing::def_placements {path sizes} {
    try {
        set design [def::read $path]
    } trap {DEF} message {
        fail $message
    }
    set placements [dict create]
    dict for {name component} [dict get $design components] {
        set master [dict get $component master]
        set x [expr {round([dict get $component x] * 1000)}]
        set y [expr {round([dict get $component y] * 1000)}]
        if {![dict exists $sizes $master]} {
            dict set placements $name [list $master ""]
            continue
        }
        lassign [dict get $sizes $master] width height
        switch -- [dict get $component orient] {
            N  {set transform [list 1 0 $x 0 1 $y]}
            FS {set transform [list 1 0 $x 0 -1 [expr {$y + $height}]]}
            S  {set transform [list -1 0 [expr {$x + $width}] 0 -1 [expr {$y + $height}]]}
            FN {set transform [list -1 0 [expr {$x + $width}] 0 1 $y]}
            default {
                fail "$path: component $name is turned [dict get $component orient], not N, S, FN or FS"
            }
        }
        dict set placements $name [list $master $transform]
    }
    return $placements
}

# Width and height in nm of a leaf cell, from its FIXED_BBOX.
proc spacing::size {mag} {
    try {
        set layout [magfile::read $mag]
    } trap {MAGFILE} message {
        fail $message
    }
    set properties [dict get $layout properties]
    if {![dict exists $properties FIXED_BBOX]
        || ![regexp {^0 0 (\d+) (\d+)$} [dict get $properties FIXED_BBOX] -> width height]} {
        fail "$mag has no FIXED_BBOX from the origin"
    }
    set numerator [dict get $layout numerator]
    set denominator [dict get $layout denominator]
    return [list [magfile::file_nm $width $numerator $denominator] \
                 [magfile::file_nm $height $numerator $denominator]]
}

proc spacing::place {rects transform} {
    lassign $transform a b c d e f
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set u2 [expr {$a * $x2 + $b * $y2 + $c}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        set v2 [expr {$d * $x2 + $e * $y2 + $f}]
        list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
    }]
}

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

# Storage instances grouped by bit, as bit to copy to kind to instance.
# Every bit must hold every kind in every copy.
proc spacing::copies {placements} {
    variable kinds
    variable copies
    set bits [dict create]
    dict for {name placement} $placements {
        if {![regexp {^([a-z]+)_([a-z])(?:_(\d+))?$} $name -> kind copy bit]
            || ![dict exists $kinds $kind] || $copy ni $copies} {
            continue
        }
        set master [lindex $placement 0]
        if {$master ne [dict get $kinds $kind]} {
            fail "instance $name is a $master, not a [dict get $kinds $kind]"
        }
        dict set bits $bit $copy $kind $name
    }
    if {![dict size $bits]} {
        fail "no storage instance is placed"
    }
    dict for {bit held} $bits {
        foreach copy $copies {
            foreach kind [dict keys $kinds] {
                if {![dict exists $held $copy $kind]} {
                    set label [expr {$bit eq "" ? "the triple" : "bit $bit"}]
                    fail "$label has no $kind of copy $copy"
                }
            }
        }
    }
    return $bits
}

# Least edge-to-edge distance in um between two lists of rects in nm.
proc spacing::distance {first second} {
    set least ""
    foreach a $first {
        foreach b $second {
            set value [def::distance $a $b]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return [expr {$least / 1000.0}]
}

# Every pair of storage nodes of different copies of one bit, as
# {bit instance node instance node um}. cells gives each master's node
# rects in its own nm.
proc spacing::pairs {placements cells} {
    variable kinds
    variable copies
    variable nodes
    set bits [copies $placements]
    set pairs {}
    dict for {bit held} $bits {
        set placed [dict create]
        foreach copy $copies {
            foreach kind [dict keys $kinds] {
                set name [dict get $held $copy $kind]
                lassign [dict get $placements $name] master transform
                foreach node [dict get $nodes $master] {
                    dict lappend placed $copy [list $name $node \
                        [place [dict get $cells $master $node] $transform]]
                }
            }
        }
        foreach {first second} {a b a c b c} {
            foreach one [dict get $placed $first] {
                foreach other [dict get $placed $second] {
                    lappend pairs [list $bit [lindex $one 0] [lindex $one 1] \
                        [lindex $other 0] [lindex $other 1] \
                        [distance [lindex $one 2] [lindex $other 2]]]
                }
            }
        }
    }
    return $pairs
}

# Kind of a pair from its two instance names, in the order of kinds.
proc spacing::pair_kind {first second} {
    variable kinds
    set order [dict keys $kinds]
    set found [lsort -command [list spacing::by_order $order] \
                   [list [lindex [split $first _] 0] [lindex [split $second _] 0]]]
    return [join $found _]
}

proc spacing::by_order {order a b} {
    return [expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}]
}

# Count, violations and the least pair of each kind.
proc spacing::summary {pairs} {
    variable rule_um
    set violations {}
    set least [dict create]
    foreach pair $pairs {
        lassign $pair bit first - second - distance
        if {$distance < $rule_um} {
            lappend violations $pair
        }
        set kind [pair_kind $first $second]
        if {![dict exists $least $kind] || $distance < [lindex [dict get $least $kind] end]} {
            dict set least $kind $pair
        }
    }
    return [dict create pairs [llength $pairs] violations $violations least $least]
}

proc spacing::describe {pair} {
    lassign $pair bit first first_node second second_node distance
    return [format "%s %s to %s %s: %.3f um" $first $first_node $second $second_node $distance]
}
