# ============================================================================
# test_spacing.tcl    storage node spacing of layouts and DEF
# ============================================================================

source [file join $root tools spacing.tcl]
source [file join $root block triple triple.tcl]

set product_nodes $spacing::nodes
set product_kinds $spacing::kinds

proc case_path {name} {
    global root
    return [file join $root tests cases $name]
}

proc built {path} {
    global root
    return [need [file join $root build $path]]
}

# The test cell of tests/cases/spacing_cell.mag, 2.40 by 6.30 um: node x
# is one channel end of an nmos on the diffusion x 0.40 to 1.33 um, y 1.00
# to 1.40 um, node y one end of a pmos on x 0.40 to 1.33 um, y 5.25 to
# 5.65 um, 0.65 um below the top edge, and node z the nmos gate.
proc use_test_cell {} {
    set spacing::nodes {spacing_cell {x y}}
    set spacing::kinds {cell spacing_cell}
}

proc use_product {} {
    global product_nodes product_kinds
    set spacing::nodes $product_nodes
    set spacing::kinds $product_kinds
}

proc test_ext {} {
    global scratch
    dict get [spacing::extract [file join $scratch magic] [list [case_path spacing_cell.mag]]] \
        spacing_cell
}

proc test_cells {} {
    dict create spacing_cell \
        [spacing::node_rects spacing_cell [case_path spacing_cell.mag] [once test_ext] {x y}]
}

# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

test read_ext_devices {spacing::read_ext [once test_ext]} \
    {5.0 {{sg13_lv_nmos 800 1000 z {x a_186_200#}} {sg13_lv_pmos 800 5250 a_160_1050# {y a_186_1050#}}}}
test read_ext_garbled {
    set path [write_file garbled.ext "scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 160 200 \"sub!\" \"z\"\n"]
    failure spacing::read_ext $path
} "spacing: [file join $scratch garbled.ext] line 2: garbled device line"
test read_ext_short_device {
    set path [write_file short.ext "scale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 160 200 161 201 l=26 w=80 \"sub!\" \"z\" 0 0 \"x\" 80 6400,320\n"]
    failure spacing::read_ext $path
} "spacing: [file join $scratch short.ext] line 2: a device needs a substrate, a gate and two channel ends"
test read_ext_no_scale {
    failure spacing::read_ext [write_file noscale.ext "tech ihp-sg13g2\n"]
} "spacing: [file join $scratch noscale.ext] has no scale line"
test read_ext_missing {
    failure spacing::read_ext [file join $scratch none.ext]
} "spacing: cannot read [file join $scratch none.ext]"

test node_rects_hand {
    spacing::node_rects spacing_cell [case_path spacing_cell.mag] [once test_ext] {x y}
} {x {{400 1000 1330 1400}} y {{400 5250 1330 5650}}}
test node_without_driver {
    failure spacing::node_rects spacing_cell [case_path spacing_cell.mag] [once test_ext] {x z}
} {spacing: spacing_cell: storage node z has no driving device}
test node_rects_garbled_mag {
    set path [write_file garbled.mag [string map {"rect 40 100 80 140" "rect 40 100 80"} \
                                          [read_file [case_path spacing_cell.mag]]]]
    string match "spacing: *line 11: rect needs four integers*" \
        [failure spacing::node_rects spacing_cell $path [once test_ext] {x}]
} 1

# Shared edges join islands, a shared corner does not.
test islands_edge_and_corner {
    set layout [dict create layers [dict create ndiff {{0 0 10 10} {10 0 20 10} {20 10 30 20}}]]
    lsort [lmap island [spacing::islands $layout] {llength $island}]
} {1 2}
test islands_overlap {
    set layout [dict create layers [dict create ndiff {{0 0 10 10}} ndiffc {{2 2 8 8}} nmos {{10 2 14 8}}]]
    llength [spacing::islands $layout]
} 1

test merge_grid {spacing::merge {{0 0 10 10} {10 0 20 10} {0 10 10 20} {10 10 20 20}}} {{0 0 20 20}}
test merge_l_shape {spacing::merge {{0 0 10 10} {10 0 20 10} {0 10 10 30}}} \
    {{0 0 20 10} {0 10 10 30}}

test size_test_cell {spacing::size [case_path spacing_cell.mag]} {2400 6300}
test size_magscale {spacing::size [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.mag]} {16320 6300}

# ----------------------------------------------------------------------------
# Netlist agreement
# ----------------------------------------------------------------------------

set netlist_text [join {
    ".subckt spacing_cell VDD VSS"
    "X0 x z n1 VSS sg13_lv_nmos w=0.4u l=0.13u"
    "X1 y g1 p1 VDD sg13_lv_pmos w=0.4u l=0.13u"
    ".ends"
} \n]

test drivers_agree {spacing::check_drivers $netlist_text spacing_cell [once test_ext] {x y}} {}
test drivers_differ {
    set text [string map {".ends" "X2 x g2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n.ends"} $netlist_text]
    failure spacing::check_drivers $text spacing_cell [once test_ext] {x y}
} {spacing: spacing_cell: node x has drivers {sg13_lv_nmos sg13_lv_nmos} in the netlist but {sg13_lv_nmos} in the layout}
test drivers_no_subcircuit {
    failure spacing::check_drivers $netlist_text fuv_dfrbp_1 [once test_ext] {x}
} {spacing: the netlist has no subcircuit fuv_dfrbp_1}

# ----------------------------------------------------------------------------
# Placements from a layout
# ----------------------------------------------------------------------------

test mag_placements {spacing::mag_placements [case_path spacing_pair.mag]} \
    {cell_a {spacing_cell {1 0 0 0 1 0}} cell_b {spacing_cell {1 0 5920 0 1 0}} cell_c {spacing_cell {1 0 50000 0 1 0}}}

proc pair_summary {text} {
    use_test_cell
    set path [write_file pair.mag $text]
    set summary [spacing::summary [spacing::pairs [spacing::mag_placements $path] [test_cells]]]
    use_product
    list [dict get $summary pairs] [lmap pair [dict get $summary violations] {spacing::describe $pair}] \
        [format %.3f [lindex [dict get $summary least cell_cell] end]]
}

# cell_b 5.92 um right of cell_a: each diffusion of a lies 5.92 - 0.93 =
# 4.99 um from the same diffusion of b, and x of a lies
# hypot(4.99, 5.25 - 1.40) = 6.303 um from y of b.
test pairs_just_under {pair_summary [read_file [case_path spacing_pair.mag]]} \
    {12 {{cell_a x to cell_b x: 4.990 um} {cell_a y to cell_b y: 4.990 um}} 4.990}
test pairs_just_over {
    pair_summary [string map {"transform 1 0 592 0" "transform 1 0 594 0"} [read_file [case_path spacing_pair.mag]]]
} {12 {} 5.010}
test pairs_cross_node {
    use_test_cell
    set pairs [spacing::pairs [spacing::mag_placements [case_path spacing_pair.mag]] [test_cells]]
    use_product
    format %.3f [lindex [lsearch -inline -index 2 [lsearch -all -inline -index 4 $pairs y] x] end]
} 6.303

test mag_missing_copy {
    use_test_cell
    set text [string map {"use spacing_cell  cell_c" "use spacing_cell  cell_d"} \
                  [read_file [case_path spacing_pair.mag]]]
    set message [failure spacing::pairs [spacing::mag_placements [write_file missing.mag $text]] [test_cells]]
    use_product
    set message
} {spacing: the triple has no cell of copy c}
test mag_wrong_master {
    use_test_cell
    set text [string map {"use spacing_cell  cell_c" "use fuv_fill  cell_c"} \
                  [read_file [case_path spacing_pair.mag]]]
    set message [failure spacing::copies [spacing::mag_placements [write_file master.mag $text]]]
    use_product
    set message
} {spacing: instance cell_c is a fuv_fill, not a spacing_cell}
test mag_garbled_transform {
    set text [string map {"transform 1 0 592 0 1 0" "transform 1 0 592 0 1"} \
                  [read_file [case_path spacing_pair.mag]]]
    failure spacing::mag_placements [write_file garbled_use.mag $text]
} "spacing: [file join $scratch garbled_use.mag] line 10: garbled transform line"
test mag_scaled_transform {
    set text [string map {"transform 1 0 592 0 1 0" "transform 2 0 592 0 1 0"} \
                  [read_file [case_path spacing_pair.mag]]]
    failure spacing::mag_placements [write_file scaled.mag $text]
} "spacing: [file join $scratch scaled.mag] line 10: transform scales the cell"
test mag_no_transform {
    set text [string map {"transform 1 0 592 0 1 0\n" ""} [read_file [case_path spacing_pair.mag]]]
    failure spacing::mag_placements [write_file no_transform.mag $text]
} "spacing: [file join $scratch no_transform.mag]: instance cell_b has no transform"
test mag_missing_file {
    failure spacing::mag_placements [file join $scratch none.mag]
} "spacing: cannot read [file join $scratch none.mag]"

# ----------------------------------------------------------------------------
# Placements from DEF
# ----------------------------------------------------------------------------

set test_sizes {spacing_cell {2400 6300}}

# Design review case S1: cell_a in an N row and cell_b in the FS row above,
# sharing the VDD rail at y = 6.30 um. y of a tops out at 5.65 um, y of b
# starts at 6.30 + (6.30 - 5.65) = 6.95 um, 1.30 um apart. x of a and y of
# b are 6.95 - 1.40 = 5.55 um apart.
test def_s1_transform {
    dict get [spacing::def_placements [case_path spacing_s1.def] $test_sizes] cell_b
} {spacing_cell {1 0 0 0 -1 12600}}
test def_s1_pairs {
    use_test_cell
    set summary [spacing::summary [spacing::pairs \
        [spacing::def_placements [case_path spacing_s1.def] $test_sizes] [test_cells]]]
    use_product
    list [dict get $summary pairs] [lmap pair [dict get $summary violations] {spacing::describe $pair}]
} {12 {{cell_a y to cell_b y: 1.300 um}}}
test def_s1_cross {
    use_test_cell
    set pairs [spacing::pairs [spacing::def_placements [case_path spacing_s1.def] $test_sizes] [test_cells]]
    use_product
    lmap pair [lsearch -all -inline -index 3 $pairs cell_b] {
        format "%s %s %.3f" [lindex $pair 2] [lindex $pair 4] [lindex $pair end]
    }
} {{x x 9.800} {x y 5.550} {y x 5.550} {y y 1.300}}

# Turned 180 degrees at (10, 20) um, the 2.40 by 6.30 um cell spans x 10
# to 12.40 um and y 20 to 26.30 um, and its x diffusion (0.40 to 1.33,
# 1.00 to 1.40) lands on 11.07 to 12.00 and 24.90 to 25.30 um.
test def_turned {
    set text [string map {"( 0 6300 ) FS" "( 10000 20000 ) S" "( 0 0 ) N" "( 0 0 ) FN"} \
                  [read_file [case_path spacing_s1.def]]]
    set placements [spacing::def_placements [write_file turned.def $text] $test_sizes]
    list [spacing::place {{400 1000 1330 1400}} [lindex [dict get $placements cell_b] 1]] \
         [spacing::place {{400 1000 1330 1400}} [lindex [dict get $placements cell_a] 1]]
} {{{11070 24900 12000 25300}} {{1070 1000 2000 1400}}}
test def_sideways {
    set text [string map {"( 0 6300 ) FS" "( 0 6300 ) E"} [read_file [case_path spacing_s1.def]]]
    failure spacing::def_placements [write_file sideways.def $text] $test_sizes
} "spacing: [file join $scratch sideways.def]: component cell_b is turned E, not N, S, FN or FS"
test def_garbled {
    set text [string map {"( 0 6300 ) FS" "( 0 6300 FS"} [read_file [case_path spacing_s1.def]]]
    failure spacing::def_placements [write_file garbled.def $text] $test_sizes
} {spacing: def: component cell_b has a garbled placement}
test def_missing_copy {
    use_test_cell
    set text [string map {"COMPONENTS 3" "COMPONENTS 2" "- cell_c spacing_cell + PLACED ( 50000 0 ) N ;\n" ""} \
                  [read_file [case_path spacing_s1.def]]]
    set message [failure spacing::pairs \
        [spacing::def_placements [write_file two.def $text] $test_sizes] [test_cells]]
    use_product
    set message
} {spacing: the triple has no cell of copy c}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set made_up {
    {3 flop_a_3 m flop_b_3 s 7.2}
    {3 filt_a_3 guard flop_b_3 m 9.1}
    {3 flop_a_3 s_n filt_b_3 guard 6.4}
    {3 flop_a_3 m_n flop_c_3 m 4.8}
    {3 filt_a_3 guard filt_c_3 guard 8.5}
}

test summary_forward {
    set summary [spacing::summary $made_up]
    list [dict get $summary pairs] [llength [dict get $summary violations]] \
        [lmap kind {flop_flop flop_filt filt_filt} {lindex [dict get $summary least $kind] end}]
} {5 1 {4.8 6.4 8.5}}
test summary_reversed {
    set summary [spacing::summary [lreverse $made_up]]
    lmap kind {flop_flop flop_filt filt_filt} {lindex [dict get $summary least $kind] end}
} {4.8 6.4 8.5}
test summary_rule_edge {
    lmap distance {4.999 5.0 5.001} {
        llength [dict get [spacing::summary [list [list 0 flop_a_0 m flop_b_0 m $distance]]] violations]
    }
} {1 0 0}
test pair_kind_order {list [spacing::pair_kind filt_a_1 flop_b_1] [spacing::pair_kind flop_a_1 filt_b_1]} \
    {flop_filt flop_filt}

# ----------------------------------------------------------------------------
# Library cells and the triple
# ----------------------------------------------------------------------------

proc product_exts {} {
    global root scratch
    spacing::extract [file join $scratch product] [list \
        [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.mag] [file join $root cells fuv_tfilt_1 fuv_tfilt_1.mag]]
}

test product_drivers_agree {
    set text [read_file [built extracted/fuv_dfrbp_1.spice]]\n[read_file [built extracted/fuv_tfilt_1.spice]]
    dict for {master nodes} $product_nodes {
        spacing::check_drivers $text $master [dict get [once product_exts] $master] $nodes
    }
} {}

# Transistors with a channel end on each node, by the schematics: two
# pass gates on m and on s, the inverter and the slave gate on m_n, the
# nand on s_n, and the series stack and keeper on guard.
test product_driver_counts {
    lmap {master node} {fuv_dfrbp_1 m fuv_dfrbp_1 m_n fuv_dfrbp_1 s fuv_dfrbp_1 s_n fuv_tfilt_1 guard} {
        lassign [spacing::read_ext [dict get [once product_exts] $master]] unit devices
        set count 0
        foreach device $devices {
            if {$node in [lindex $device 4]} {
                incr count
            }
        }
        set count
    }
} {4 4 4 3 4}

test triple_regenerated {
    global root scratch
    triple::write [file join $scratch triple.mag]
    expr {[read_file [file join $scratch triple.mag]] eq [read_file [file join $root block triple triple.mag]]}
} 1
test triple_pairs {
    global root
    set cells [dict create]
    dict for {master nodes} $product_nodes {
        dict set cells $master [spacing::node_rects $master \
            [file join $root cells $master $master.mag] [dict get [once product_exts] $master] $nodes]
    }
    llength [spacing::pairs [spacing::mag_placements [file join $root block triple triple.mag]] $cells]
} 75
