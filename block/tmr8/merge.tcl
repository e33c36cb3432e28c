# ============================================================================
# merge.tcl    routed DEF and cell layouts into one GDS, in Magic
# ============================================================================
#
# Run from the project's root as:
#   FUVOTE_DEF=build/block/tmr8.def FUVOTE_GDS=build/block/tmr8.gds \
#   FUVOTE_CELLS="fuv_inv_2 ..." magic -dnull -noconsole -rcfile <kit magicrc> \
#       block/tmr8/merge.tcl

foreach name {PDK_ROOT FUVOTE_DEF FUVOTE_GDS FUVOTE_CELLS} {
    if {![info exists env($name)]} {
        puts stderr "merge: $name is not set"
        exit 1
    }
}

# Cells are read from the GDS that tools/views.tcl wrote and are written
# back unchanged, so the block holds every cell exactly as drawn.
gds readonly true
gds rescale false
foreach cell $env(FUVOTE_CELLS) {
    set path build/gds/$cell.gds
    if {![file readable $path]} {
        puts stderr "merge: no layout $path"
        exit 1
    }
    gds read $path
}

# The technology LEF gives the router's via definitions.
lef read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
def read $env(FUVOTE_DEF)

set top [file rootname [file tail $env(FUVOTE_DEF)]]
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "merge: $env(FUVOTE_DEF) gave no cell $top"
    exit 1
}
load $top
select top cell
file delete -force $env(FUVOTE_GDS)
gds write $env(FUVOTE_GDS)

# Feedback holds every problem that Magic met in reading or writing.
# feedback find prints each one into the log.
set problems [feedback count]
for {set index 1} {$index <= $problems} {incr index} {
    feedback find $index
}
if {$problems > 0 || ![file exists $env(FUVOTE_GDS)]} {
    file delete -force $env(FUVOTE_GDS)
    puts stderr "merge: $problems problems, GDS not accepted"
    exit 1
}
quit -noprompt
