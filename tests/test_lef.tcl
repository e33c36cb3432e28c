# ============================================================================
# test_lef.tcl    internal Via1 cuts as LEF obstructions
# ============================================================================

source [file join $root tools lef.tcl]
source [file join $root tools magfile.tcl]

set with_obs [join {
    "MACRO cell_a"
    "  SIZE 1.000 BY 6.300 ;"
    "  OBS"
    "      LAYER Metal1 ;"
    "        RECT 0.100 0.100 0.200 0.200 ;"
    "  END"
    "END cell_a"
    "END LIBRARY"
} \n]

set without_obs [join {
    "MACRO cell_b"
    "  SIZE 1.000 BY 6.300 ;"
    "  PIN A"
    "  END A"
    "END cell_b"
    "END LIBRARY"
} \n]

# ----------------------------------------------------------------------------
# Insertion
# ----------------------------------------------------------------------------

test obs_appended {
    lef::add_cut_obstructions $with_obs cell_a Via1 {{0.5 0.5 0.69 0.69}}
} [join {
    "MACRO cell_a"
    "  SIZE 1.000 BY 6.300 ;"
    "  OBS"
    "      LAYER Metal1 ;"
    "        RECT 0.100 0.100 0.200 0.200 ;"
    "      LAYER Via1 ;"
    "        RECT 0.500 0.500 0.690 0.690 ;"
    "  END"
    "END cell_a"
    "END LIBRARY"
} \n]

test obs_made {
    lef::add_cut_obstructions $without_obs cell_b Via1 {{0.5 0.5 0.69 0.69}}
} [join {
    "MACRO cell_b"
    "  SIZE 1.000 BY 6.300 ;"
    "  PIN A"
    "  END A"
    "  OBS"
    "      LAYER Via1 ;"
    "        RECT 0.500 0.500 0.690 0.690 ;"
    "  END"
    "END cell_b"
    "END LIBRARY"
} \n]

test no_cuts_unchanged {
    expr {[lef::add_cut_obstructions $with_obs cell_a Via1 {}] eq $with_obs}
} 1

# Cuts come out ordered by y, then x, whatever order Magic gives.
test cuts_ordered {
    set text [lef::add_cut_obstructions $without_obs cell_b Via1 \
                  {{2 1 2.19 1.19} {1 1 1.19 1.19} {0 0 0.19 0.19}}]
    lef::obstructions $text cell_b Via1
} {{0.000 0.000 0.190 0.190} {1.000 1.000 1.190 1.190} {2.000 1.000 2.190 1.190}}
test cuts_ordered_reversed {
    set text [lef::add_cut_obstructions $without_obs cell_b Via1 \
                  {{0 0 0.19 0.19} {1 1 1.19 1.19} {2 1 2.19 1.19}}]
    lef::obstructions $text cell_b Via1
} {{0.000 0.000 0.190 0.190} {1.000 1.000 1.190 1.190} {2.000 1.000 2.190 1.190}}

# Pin rectangles on the layer are not obstructions.
test obstructions_only_obs {lef::obstructions $with_obs cell_a Metal1} \
    {{0.100 0.100 0.200 0.200}}
test obstructions_other_layer {lef::obstructions $with_obs cell_a Via1} {}

# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

test cut_three_numbers {
    catch {lef::add_cut_obstructions $with_obs cell_a Via1 {{0 0 1}}} message
    set message
} {lef: a cut needs four coordinates, got "0 0 1"}
test cut_not_number {
    catch {lef::add_cut_obstructions $with_obs cell_a Via1 {{0 0 1 x}}} message
    set message
} {lef: cut coordinate "x" is not a number}
test cut_no_area {
    catch {lef::add_cut_obstructions $with_obs cell_a Via1 {{0 0 0 1}}} message
    set message
} {lef: cut "0 0 0 1" has no area}
test macro_missing {
    catch {lef::add_cut_obstructions $with_obs nokit_cell Via1 {{0 0 1 1}}} message
    set message
} {lef: no MACRO nokit_cell ... END nokit_cell in the text}
test obs_without_end {
    set broken [string map [list "  END\nEND cell_a" "END cell_a"] $with_obs]
    catch {lef::add_cut_obstructions $broken cell_a Via1 {{0 0 1 1}}} message
    set message
} {lef: the OBS block of cell_a has no END}

# ----------------------------------------------------------------------------
# Committed views against their layouts
# ----------------------------------------------------------------------------

# Via1 areas of a layout merged into touching groups, as bounding boxes
# in nm. Each 0.20 um area of the template holds one 0.19 um cut.
proc via1_areas {cell} {
    global root
    set layout [magfile::read [file join $root cells $cell $cell.mag]]
    set groups {}
    foreach rect [magfile::rects $layout via1] {
        set merged $rect
        set kept {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            lassign $merged x1 y1 x2 y2
            if {$x1 <= $gx2 && $gx1 <= $x2 && $y1 <= $gy2 && $gy1 <= $y2} {
                set merged [list [expr {min($x1, $gx1)}] [expr {min($y1, $gy1)}] \
                                 [expr {max($x2, $gx2)}] [expr {max($y2, $gy2)}]]
            } else {
                lappend kept $group
            }
        }
        set groups [linsert $kept end $merged]
    }
    return $groups
}

# Every cut of the committed LEF lies in a Via1 area of the layout, and
# every area has exactly one cut.
proc cut_check {cell} {
    global root
    set text  [read_file [file join $root lef $cell.lef]]
    set cuts  [lef::obstructions $text $cell Via1]
    set areas [via1_areas $cell]
    set counts [lrepeat [llength $areas] 0]
    foreach cut $cuts {
        lassign [lmap value $cut {expr {round($value * 1000)}}] x1 y1 x2 y2
        set found 0
        for {set index 0} {$index < [llength $areas]} {incr index} {
            lassign [lindex $areas $index] ax1 ay1 ax2 ay2
            if {$x1 >= $ax1 && $y1 >= $ay1 && $x2 <= $ax2 && $y2 <= $ay2} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
                set found 1
            }
        }
        if {!$found} {
            return "cut $cut lies in no Via1 area"
        }
    }
    return [list [llength $cuts] [lsort -unique $counts]]
}

test dfrbp_cuts {cut_check fuv_dfrbp_1} {12 1}
test inv_no_cuts {cut_check fuv_inv_2} {0 {}}
test maj3_no_cuts {cut_check fuv_maj3_1} {0 {}}
test tfilt_no_cuts {cut_check fuv_tfilt_1} {0 {}}
test tap_no_cuts {cut_check fuv_tap} {0 {}}
test fill_no_cuts {cut_check fuv_fill} {0 {}}

# The cut under RESET_B that the router hit in the review's probe.
test dfrbp_reset_cut {
    set text [read_file [file join $root lef fuv_dfrbp_1.lef]]
    expr {{1.055 3.595 1.245 3.785} in [lef::obstructions $text fuv_dfrbp_1 Via1]}
} 1
