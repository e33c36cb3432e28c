# ============================================================================
# views.tcl    GDS and LEF of each cell, in Magic
# ============================================================================
#
# Run as: FUVOTE_CELLS="fuv_inv_2 fuv_tap" magic -dnull -noconsole \
#             -rcfile <kit magicrc> tools/views.tcl

if {![info exists env(FUVOTE_CELLS)] || [llength $env(FUVOTE_CELLS)] == 0} {
    puts stderr "views: FUVOTE_CELLS names no cell"
    exit 1
}

file mkdir build/gds build/lef
gds datestamp 0

foreach cell $env(FUVOTE_CELLS) {
    set source cells/$cell/$cell.mag
    if {![file readable $source]} {
        puts stderr "views: no layout $source"
        exit 1
    }
    load $source
    if {[cellname list self] ne $cell} {
        puts stderr "views: $source holds cell [cellname list self], not $cell"
        exit 1
    }
    select top cell
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
}

quit -noprompt
