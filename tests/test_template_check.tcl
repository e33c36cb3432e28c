# ============================================================================
# test_template_check.tcl    template check against small test layouts
# ============================================================================

set cases   [file join $root tests cases]
set tool    [file join $root tools template_check.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc lines {args} {
    return [join $args \n]
}

# Exit code and output of one template check run.
proc check {args} {
    global tool
    set code 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [lines "exit $code" $output]
}

# Copy a case file into the scratch folder under a new name, replacing
# whole lines. Each old line must occur exactly once, so that an edit can
# never miss silently and leave the base layout under test.
proc derive {name base edits} {
    global cases scratch
    set channel [open [file join $cases $base]]
    set text [read $channel]
    close $channel
    set content [split [string trimright $text \n] \n]
    foreach {old new} $edits {
        set found [lsearch -all -exact $content $old]
        if {[llength $found] != 1} {
            error "derive $name: \"$old\" occurs [llength $found] times in $base"
        }
        if {$new eq ""} {
            set content [lreplace $content $found $found]
        } else {
            set content [lreplace $content $found $found {*}[split $new \n]]
        }
    }
    set path [file join $scratch $name.mag]
    set channel [open $path w]
    puts $channel [join $content \n]
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Passing layouts and measured gaps
# ----------------------------------------------------------------------------

# pass.mag is three sites wide (1.44 um). Both ring interiors run from
# x = 0.15 to 1.29, the ptap one from y = 0.32 to 2.40 and the ntap one from
# y = 3.48 to 5.98.
#   nmos 0.50..0.90 x 1.00..1.13: left 0.50 - 0.15 = 0.35, right
#   1.29 - 0.90 = 0.39, bottom 1.00 - 0.32 = 0.68, top 2.40 - 1.13 = 1.27,
#   so the gap is 0.350.
#   pmos 0.62..0.92 x 5.00..5.13: left 0.62 - 0.15 = 0.47, right
#   1.29 - 0.92 = 0.37, bottom 5.00 - 3.48 = 1.52, top 5.98 - 5.13 = 0.85,
#   so the gap is 0.370.
set pass_output [lines \
    "exit 0" \
    "template_check: pass: pass" \
    "template_check: pass: gap: nmos 0.500 1.000 0.900 1.130 um: 0.350 um" \
    "template_check: pass: gap: pmos 0.620 5.000 0.920 5.130 um: 0.370 um"]

test pass {check $cases/pass.mag} $pass_output

# pass_magscale.mag is pass.mag with magscale 1 2 and every coordinate doubled.
test magscale_same_result {
    string map {pass_magscale pass} [check $cases/pass_magscale.mag]
} $pass_output

# corner.mag adds a 0.15 um psubdiff square in the lower left inner corner of
# the ptap ring (x 0.15..0.30, y 0.32..0.47). The nmos at 0.54..0.67 x
# 0.71..1.11 is 0.39 from the side and bottom segments but only diagonally
# near the square: dx = dy = 0.24, sqrt(0.24^2 + 0.24^2) = 0.339, which
# passes. The pmos at 0.60..0.73 x 4.50..4.90 is 0.45 from the left side.
test corner_diagonal_pass {check $cases/corner.mag} [lines \
    "exit 0" \
    "template_check: corner: pass" \
    "template_check: corner: gap: nmos 0.540 0.710 0.670 1.110 um: 0.339 um" \
    "template_check: corner: gap: pmos 0.600 4.500 0.730 4.900 um: 0.450 um"]

# Moved to 0.50..0.63 x 0.67..1.07: the segments are 0.35 away, but
# dx = dy = 0.20 to the square gives sqrt(0.08) = 0.283.
test corner_diagonal_fail {
    check [derive corner_near corner.mag {
        {rect 54 71 67 111} {rect 50 67 63 107}
    }]
} [lines \
    "exit 1" \
    "template_check: corner_near: ring: nmos at 0.500 0.670 0.630 1.070 um\
        is 0.283 um from its ptap ring, under 0.330 um"]

# ----------------------------------------------------------------------------
# Device to ring gap at the limit
# ----------------------------------------------------------------------------

# The whole NMOS moves left, so its left edge sits 0.33 or 0.32 um from the
# inner edge of the side segment at x = 0.15.
test gap_033_passes {
    check [derive gap_033 pass.mag {
        {rect 50 100 90 113}  {rect 48 100 88 113}
        {rect 50 66 90 100}   {rect 48 66 88 100}
        {rect 50 113 90 147}  {rect 48 113 88 147}
        {rect 62 75 78 91}    {rect 60 75 76 91}
        {rect 32 100 50 113}  {rect 30 100 48 113}
        {rect 90 100 108 113} {rect 88 100 106 113}
    }]
} [lines \
    "exit 0" \
    "template_check: gap_033: pass" \
    "template_check: gap_033: gap: nmos 0.480 1.000 0.880 1.130 um: 0.330 um" \
    "template_check: gap_033: gap: pmos 0.620 5.000 0.920 5.130 um: 0.370 um"]

set gap_032 [derive gap_032 pass.mag {
    {rect 50 100 90 113}  {rect 47 100 87 113}
    {rect 50 66 90 100}   {rect 47 66 87 100}
    {rect 50 113 90 147}  {rect 47 113 87 147}
    {rect 62 75 78 91}    {rect 59 75 75 91}
    {rect 32 100 50 113}  {rect 29 100 47 113}
    {rect 90 100 108 113} {rect 87 100 105 113}
}]
set gap_032_failure "template_check: gap_032: ring: nmos at 0.470 1.000 0.870 1.130 um\
    is 0.320 um from its ptap ring, under 0.330 um"

test gap_032_fails {check $gap_032} [lines "exit 1" $gap_032_failure]

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

test vdd_rail_049_low_edge {
    check [derive vdd_049_low pass.mag {{rect 0 605 144 655} {rect 0 606 144 655}}]
} [lines \
    "exit 1" \
    "template_check: vdd_049_low: rails: VDD rail does not cover\
        0.000 6.050 1.440 6.550 um"]

test vdd_rail_049_high_edge {
    check [derive vdd_049_high pass.mag {{rect 0 605 144 655} {rect 0 605 144 654}}]
} [lines \
    "exit 1" \
    "template_check: vdd_049_high: rails: VDD rail does not cover\
        0.000 6.050 1.440 6.550 um"]

test vdd_rail_051_low_edge {
    check [derive vdd_051_low pass.mag {{rect 0 605 144 655} {rect 0 604 144 655}}]
} [lines \
    "exit 1" \
    "template_check: vdd_051_low: rails: VDD rail runs full width to\
        y = 6.040 um, wider than 0.500 um"]

test vdd_rail_051_high_edge {
    check [derive vdd_051_high pass.mag {{rect 0 605 144 655} {rect 0 605 144 656}}]
} [lines \
    "exit 1" \
    "template_check: vdd_051_high: rails: metal1 at 0.000 6.050 1.440 6.560 um\
        lies above the VDD rail"]

# The VSS rail is drawn as Magic writes it, split around the ring
# contacts, so its upper half is covered only with psubdiffcont counted.
test vss_rail_049 {
    check [derive vss_049 pass.mag {{rect 0 -25 144 9} {rect 0 -24 144 9}}]
} [lines \
    "exit 1" \
    "template_check: vss_049: rails: VSS rail does not cover\
        0.000 -0.250 1.440 0.250 um"]

test vss_rail_contact_missing {
    check [derive vss_contact pass.mag {{rect 43 9 59 25} ""}]
} [lines \
    "exit 1" \
    "template_check: vss_contact: rails: VSS rail does not cover\
        0.000 -0.250 1.440 0.250 um"]

test vss_rail_051_low_edge {
    check [derive vss_051_low pass.mag {{rect 0 -25 144 9} {rect 0 -26 144 9}}]
} [lines \
    "exit 1" \
    "template_check: vss_051_low: rails: metal1 at 0.000 -0.260 1.440 0.090 um\
        lies below the VSS rail"]

test vss_rail_051_high_edge {
    check [derive vss_051_high pass.mag {
        {rect 0 605 144 655} "rect 0 605 144 655\nrect 0 25 144 26"
    }]
} [lines \
    "exit 1" \
    "template_check: vss_051_high: rails: VSS rail runs full width to\
        y = 0.260 um, wider than 0.500 um"]

test metal1_left_of_cell {
    check [derive metal1_left pass.mag {
        {rect 0 605 144 655} "rect 0 605 144 655\nrect -5 300 10 320"
    }]
} [lines \
    "exit 1" \
    "template_check: metal1_left: rails: metal1 at -0.050 3.000 0.100 3.200 um\
        lies outside the cell width"]

# ----------------------------------------------------------------------------
# NWell
# ----------------------------------------------------------------------------

test nwell_bottom_high {
    check [derive nwell_high pass.mag {{rect -24 294 168 654} {rect -24 295 168 654}}]
} [lines \
    "exit 1" \
    "template_check: nwell_high: nwell: nwell does not fill\
        -0.240 2.940 1.680 6.540 um"]

test nwell_bottom_low {
    check [derive nwell_low pass.mag {{rect -24 294 168 654} {rect -24 293 168 654}}]
} [lines \
    "exit 1" \
    "template_check: nwell_low: nwell: nwell at -0.240 2.930 1.680 6.540 um\
        lies outside -0.240 2.940 1.680 6.540 um"]

# ----------------------------------------------------------------------------
# Bounding box
# ----------------------------------------------------------------------------

test width_off_site {
    check [derive width_150 pass.mag {
        {string FIXED_BBOX 0 0 144 630} {string FIXED_BBOX 0 0 150 630}
    }]
} [lines \
    "exit 1" \
    "template_check: width_150: bbox: width 1.500 um is not a whole number of\
        0.480 um sites"]

test width_zero {
    check [derive width_0 pass.mag {
        {string FIXED_BBOX 0 0 144 630} {string FIXED_BBOX 0 0 0 630}
    }]
} [lines \
    "exit 1" \
    "template_check: width_0: bbox: width 0.000 um is not a whole number of\
        0.480 um sites"]

test height_off {
    check [derive height_640 pass.mag {
        {string FIXED_BBOX 0 0 144 630} {string FIXED_BBOX 0 0 144 640}
    }]
} [lines \
    "exit 1" \
    "template_check: height_640: bbox: height 6.400 um is not the template\
        height 6.300 um"]

test bbox_missing {
    check [derive no_bbox pass.mag {{string FIXED_BBOX 0 0 144 630} ""}]
} [lines \
    "exit 1" \
    "template_check: no_bbox: bbox: no FIXED_BBOX property"]

test bbox_garbled {
    check [derive bbox_short pass.mag {
        {string FIXED_BBOX 0 0 144 630} {string FIXED_BBOX 0 0 144}
    }]
} [lines \
    "exit 1" \
    "template_check: bbox_short: bbox: FIXED_BBOX must be four integers on\
        the 1 nm grid, got \"0 0 144\""]

# Two sites declared over a three-site drawing: every rule that depends on
# the width reports, each on its own line.
test bbox_narrower_than_drawing {
    check [derive narrow pass.mag {
        {string FIXED_BBOX 0 0 144 630} {string FIXED_BBOX 0 0 96 630}
    }]
} [lines \
    "exit 1" \
    "template_check: narrow: rails: metal1 at 0.000 -0.250 1.440 0.090 um\
        lies outside the cell width" \
    "template_check: narrow: nwell: nwell at -0.240 2.940 1.680 6.540 um\
        lies outside -0.240 2.940 1.200 6.540 um" \
    "template_check: narrow: select: psubdiff at 0.000 0.000 1.440 0.320 um\
        lies outside the ptap band 0.000 0.000 0.960 2.700 um"]

# ----------------------------------------------------------------------------
# Select areas
# ----------------------------------------------------------------------------

test pdiff_below_nwell {
    check [derive pdiff_low pass.mag {{rect 62 466 92 500} {rect 62 280 92 300}}]
} [lines \
    "exit 1" \
    "template_check: pdiff_low: select: pdiff at 0.620 2.800 0.920 3.000 um\
        lies outside the ntap ring interior 0.150 3.480 1.290 5.980 um"]

test psubdiff_outside_band {
    check [derive ptap_stray pass.mag {
        {rect 0 240 144 270} "rect 0 240 144 270\nrect 60 280 80 300"
    }]
} [lines \
    "exit 1" \
    "template_check: ptap_stray: select: psubdiff at 0.600 2.800 0.800 3.000 um\
        lies outside the ptap band 0.000 0.000 1.440 2.700 um"]

test unsupported_device_layer {
    check [derive hvnmos pass.mag {
        {<< pmos >>} "<< hvnmos >>\nrect 100 150 113 200\n<< pmos >>"
    }]
} [lines \
    "exit 1" \
    "template_check: hvnmos: select: unsupported device layer hvnmos"]

# ----------------------------------------------------------------------------
# Ring closure
# ----------------------------------------------------------------------------

test ptap_inner_segment_cut {
    check [derive ptap_cut pass.mag {{rect 0 240 144 270} ""}]
} [lines \
    "exit 1" \
    "template_check: ptap_cut: ring: nmos at 0.500 1.000 0.900 1.130 um\
        is not inside a closed ptap ring"]

test ntap_side_segment_cut {
    check [derive ntap_cut pass.mag {{rect 129 348 144 598} ""}]
} [lines \
    "exit 1" \
    "template_check: ntap_cut: ring: pmos at 0.620 5.000 0.920 5.130 um\
        is not inside a closed ntap ring"]

# The left ptap side is split into two pieces that meet only at the point
# (0.15, 1.36), which leaves the ring open.
test ptap_corner_touch_open {
    check [derive ptap_corner pass.mag {
        {rect 0 32 15 240} "rect 0 32 15 136\nrect 15 136 30 240"
    }]
} [lines \
    "exit 1" \
    "template_check: ptap_corner: ring: nmos at 0.500 1.000 0.900 1.130 um\
        is not inside a closed ptap ring"]

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

test missing_file {check $scratch/missing.mag} [lines \
    "exit 1" \
    "template_check: missing: read: cannot read $scratch/missing.mag:\
        no such file or directory"]

test empty_file {check [write_file empty.mag ""]} [lines \
    "exit 1" \
    "template_check: empty: parse: $scratch/empty.mag is empty"]

test rect_three_numbers {
    check [derive garbled pass.mag {{rect 50 100 90 113} {rect 50 100 90}}]
} [lines \
    "exit 1" \
    "template_check: garbled: parse: $scratch/garbled.mag line 9: rect needs\
        four integers, got \"rect 50 100 90\""]

test unknown_line {
    check [derive unknown pass.mag {{<< metal1 >>} "<< metal1 >>\nbox 0 0 10 10"}]
} [lines \
    "exit 1" \
    "template_check: unknown: parse: $scratch/unknown.mag line 48: cannot parse\
        \"box 0 0 10 10\""]

test subcell_use {
    check [derive subcell pass.mag {{<< labels >>} "use fuv_inv_2 fuv_inv_2_0\n<< labels >>"}]
} [lines \
    "exit 1" \
    "template_check: subcell: parse: $scratch/subcell.mag line 55: subcell\
        \"use\" is not supported in a leaf cell"]

test first_line_not_magic {
    check [derive not_magic pass.mag {magic magik}]
} [lines \
    "exit 1" \
    "template_check: not_magic: parse: $scratch/not_magic.mag line 1: first\
        line must be \"magic\""]

test end_missing {
    check [derive truncated pass.mag {{<< end >>} ""}]
} [lines \
    "exit 1" \
    "template_check: truncated: parse: $scratch/truncated.mag: no << end >>\
        line after line 64"]

test no_arguments {check} [lines \
    "exit 2" \
    "usage: tclsh template_check.tcl FILE.mag \[FILE.mag ...\]"]

# ----------------------------------------------------------------------------
# Several cells on one command line
# ----------------------------------------------------------------------------

set pass_lines [lrange [split $pass_output \n] 1 end]

test second_cell_bad {
    check $cases/pass.mag $gap_032
} [lines "exit 1" {*}$pass_lines $gap_032_failure]

test first_cell_bad {
    check $gap_032 $cases/pass.mag
} [lines "exit 1" $gap_032_failure {*}$pass_lines]
