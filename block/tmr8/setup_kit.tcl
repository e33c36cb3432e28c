# ============================================================================
# setup_kit.tcl    tmr8 flow settings for the kit-cell twin
# ============================================================================

# The kit's cells tie their own wells and need no end cap. Two rows make
# the band, because one kit row (3.78 um) is under the 5.0 um spacing.
set design        tmr8_kit
set site          CoreSite
set row_height    3.78
set row_sites     150
set copy_rows     3
set band_rows     2
set margin_x      4.80
set margin_y      7.56
set endcap        {}
set endcap_sites  0
set fillers       {sg13g2_fill_2 sg13g2_fill_1}
set rail_width    0.44

set kit_cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lefs [list $kit_lef $kit_cells/lef/sg13g2_stdcell.lef]
set liberty $kit_cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Tracks as the kit's LibreLane setup gives them, one line per layer and
# direction: LAYER X|Y OFFSET PITCH.
proc make_block_tracks {} {
    global env
    set path $env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/sg13g2_stdcell/tracks.info
    set handle [open $path r]
    set tracks [dict create]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 0} {
            continue
        }
        if {[llength $line] != 4 || [lindex $line 1] ni {X Y}} {
            close $handle
            error "flow: garbled line in $path: $line"
        }
        lassign $line layer axis offset pitch
        dict set tracks $layer $axis [list $offset $pitch]
    }
    close $handle
    dict for {layer axes} $tracks {
        if {![dict exists $axes X] || ![dict exists $axes Y]} {
            error "flow: $path gives $layer one direction only"
        }
        lassign [dict get $axes X] x_offset x_pitch
        lassign [dict get $axes Y] y_offset y_pitch
        make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch \
            -y_offset $y_offset -y_pitch $y_pitch
    }
}
