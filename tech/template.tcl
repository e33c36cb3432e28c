# ============================================================================
# template.tcl    fuvote 15-track ringed template numbers and procs
# ============================================================================
#
# Sourced by Magic when cells are drawn and by tclsh in the template check.
# All lengths are in um.

namespace eval template {

    # ------------------------------------------------------------------------
    # Row and site
    # ------------------------------------------------------------------------
    variable height          6.30
    variable track_pitch     0.42
    variable tracks          15
    variable site_width      0.48

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    variable rail_width      0.50
    variable vss_rail_y      0.00
    variable vdd_rail_y      6.30

    # ------------------------------------------------------------------------
    # Wells and select
    # ------------------------------------------------------------------------
    variable nwell_bottom    2.94
    variable nwell_top       6.54
    variable nwell_overhang  0.24

    # ------------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------------
    variable ptap_bottom     0.00
    variable ptap_top        2.70
    variable ntap_bottom     3.18
    variable ntap_top        6.30
    variable outer_width     0.32
    variable inner_width     0.30
    variable side_width      0.15
    variable device_gap      0.33

    # ------------------------------------------------------------------------
    # Ring contacts
    # ------------------------------------------------------------------------
    variable contact_size    0.16
    variable contact_space   0.18
    variable contact_inset   0.09
}

# ----------------------------------------------------------------------------
# Derived values
# ----------------------------------------------------------------------------

proc template::cell_width {sites} {
    variable site_width
    return [expr {$sites * $site_width}]
}

# Vertical spans of one ring ("n" or "p"), as a dict of y pairs: the whole
# ring, its outer segment under the rail and its inner segment.
proc template::ring_spans {well} {
    variable ptap_bottom
    variable ptap_top
    variable ntap_bottom
    variable ntap_top
    variable outer_width
    variable inner_width
    if {$well eq "p"} {
        return [dict create \
            ring  [list $ptap_bottom $ptap_top] \
            outer [list $ptap_bottom [expr {$ptap_bottom + $outer_width}]] \
            inner [list [expr {$ptap_top - $inner_width}] $ptap_top]]
    }
    return [dict create \
        ring  [list $ntap_bottom $ntap_top] \
        outer [list [expr {$ntap_top - $outer_width}] $ntap_top] \
        inner [list $ntap_bottom [expr {$ntap_bottom + $inner_width}]]]
}

# Interior of a ring, as {x1 y1 x2 y2}.
proc template::ring_interior {sites well} {
    variable side_width
    set spans [ring_spans $well]
    if {$well eq "p"} {
        set bottom [lindex [dict get $spans outer] 1]
        set top    [lindex [dict get $spans inner] 0]
    } else {
        set bottom [lindex [dict get $spans inner] 1]
        set top    [lindex [dict get $spans outer] 0]
    }
    return [list $side_width $bottom [expr {[cell_width $sites] - $side_width}] $top]
}

# Left edges of the ring contacts along one outer segment. Contacts sit
# 0.09 um in from every cell edge, so that abutted cells and the flipped
# row across a shared rail keep the 0.18 um contact space.
proc template::contact_columns {sites} {
    variable contact_size
    variable contact_space
    variable contact_inset
    set width [cell_width $sites]
    set pitch [expr {$contact_size + $contact_space}]
    set last  [expr {$width - $contact_inset - $contact_size}]
    set columns {}
    set x $contact_inset
    while {$x + $contact_size + $contact_space <= $last + 1e-6} {
        lappend columns [format %.3f $x]
        set x [expr {$x + $pitch}]
    }
    lappend columns [format %.3f $last]
    return $columns
}

# ----------------------------------------------------------------------------
# Magic drawing procs
# ----------------------------------------------------------------------------

proc template::paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc template::paint_rails {sites} {
    variable rail_width
    variable vss_rail_y
    variable vdd_rail_y
    set width [cell_width $sites]
    set half  [expr {$rail_width / 2.0}]
    foreach {net y} [list VSS $vss_rail_y VDD $vdd_rail_y] {
        paint_box metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
}

proc template::paint_nwell {sites} {
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang
    set width [cell_width $sites]
    paint_box nwell -$nwell_overhang $nwell_bottom \
        [expr {$width + $nwell_overhang}] $nwell_top
}

proc template::paint_ring {sites well} {
    variable side_width
    variable contact_size
    variable contact_inset
    set width [cell_width $sites]
    set spans [ring_spans $well]
    lassign [dict get $spans ring] bottom top
    if {$well eq "p"} {
        set diffusion psubdiff
        set contact   psubdiffcont
        set y1        [expr {$bottom + $contact_inset}]
    } else {
        set diffusion nsubdiff
        set contact   nsubdiffcont
        set y1        [expr {$top - $contact_inset - $contact_size}]
    }

    # segments
    lassign [dict get $spans outer] outer_bottom outer_top
    lassign [dict get $spans inner] inner_bottom inner_top
    paint_box $diffusion 0 $outer_bottom $width $outer_top
    paint_box $diffusion 0 $inner_bottom $width $inner_top
    paint_box $diffusion 0 $bottom $side_width $top
    paint_box $diffusion [expr {$width - $side_width}] $bottom $width $top

    # outer segment contacts
    set y2 [expr {$y1 + $contact_size}]
    foreach x [contact_columns $sites] {
        paint_box $contact $x $y1 [expr {$x + $contact_size}] $y2
    }
}

proc template::label_port {net layer x1 y1 x2 y2 index class use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make $index
    port class $class
    port use $use
}

# Rails, wells, rings, rail ports and the LEF properties of one cell.
# The rail ports take the indices given, which follow the .subckt order.
proc template::frame {sites vdd_index vss_index} {
    variable height
    variable rail_width
    set width [cell_width $sites]
    set half  [expr {$rail_width / 2.0}]

    paint_nwell $sites
    paint_ring $sites p
    paint_ring $sites n
    paint_rails $sites

    label_port VDD metal1 0 [expr {$height - $half}] $width \
        [expr {$height + $half}] $vdd_index inout power
    label_port VSS metal1 0 -$half $width $half $vss_index inout ground

    set_properties $sites
}

proc template::set_properties {sites} {
    variable height
    set width [cell_width $sites]
    box 0um 0um ${width}um ${height}um
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}[lindex $saved 0]
    property LEFclass CORE
    property LEFsite FuvSite
    property LEFsymmetry "X Y"
}
