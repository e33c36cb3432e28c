# ============================================================================
# setup_fuvote.tcl    tmr8 flow settings for the fuvote cells
# ============================================================================

set design        tmr8
set site          FuvSite
set row_height    6.30
set row_sites     150
set copy_rows     4
set band_rows     1
set margin_x      4.80
set margin_y      6.30
set endcap        fuv_tap
set endcap_sites  2
set fillers       {fuv_fill}
set rail_width    0.50

set lefs [list $kit_lef tech/fuvote_site.lef {*}[lsort [glob lef/*.lef]]]
set liberty lib/fuvote_tt.lib

proc make_block_tracks {} {
    source tech/tracks.tcl
}
