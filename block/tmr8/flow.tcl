# ============================================================================
# flow.tcl    tmr8 floorplan, placement and routing in OpenROAD
# ============================================================================
#
# Run from the project's root as:
#   openroad -no_init -exit block/tmr8/flow.tcl
# with FUVOTE_SETUP (block/tmr8/setup_fuvote.tcl or setup_kit.tcl),
# FUVOTE_NETLIST, FUVOTE_OUTPUT (a folder) and PDK_ROOT set.

foreach name {PDK_ROOT FUVOTE_SETUP FUVOTE_NETLIST FUVOTE_OUTPUT} {
    if {![info exists env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set netlist $env(FUVOTE_NETLIST)
set output  $env(FUVOTE_OUTPUT)
set kit_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set rcx_rules $env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

# ----------------------------------------------------------------------------
# Floorplan numbers
# ----------------------------------------------------------------------------

# The core is whole sites wide and whole rows high. Its origin sits on
# the site and track grids, so that every cell pin lands on a track.
set site_width    0.48
set copies        {a b c}
source $env(FUVOTE_SETUP)

# TopMetal1 straps, one VDD and one VSS in every pitch
set strap_width   2.20
set strap_pitch   36.00
set strap_offset  6.00

set core_width  [expr {$row_sites * $site_width}]
set core_rows   [expr {[llength $copies] * $copy_rows + ([llength $copies] - 1) * $band_rows}]
set core_height [expr {$core_rows * $row_height}]
set die_width   [expr {$core_width + 2 * $margin_x}]
set die_height  [expr {$core_height + 2 * $margin_y}]

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

foreach lef $lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design $design

initialize_floorplan -site $site \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] \
                    [expr {$margin_y + $core_height}]]
make_block_tracks

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------------
# Copy regions
# ----------------------------------------------------------------------------

# Each copy gets its own rows, fenced. A band of whole rows between
# neighbouring copies takes the voters only, so storage nodes of two
# copies of one bit are at least a row height apart. The fences stop
# short of the end caps.
proc um_to_dbu {value} {
    global dbu
    return [expr {round($value * $dbu)}]
}

set fence_left  [expr {$margin_x + $endcap_sites * $site_width}]
set fence_right [expr {$margin_x + $core_width - $endcap_sites * $site_width}]
set index 0
foreach copy $copies {
    set bottom [expr {$margin_y + $index * ($copy_rows + $band_rows) * $row_height}]
    set top    [expr {$bottom + $copy_rows * $row_height}]
    set region [odb::dbRegion_create $block region_$copy]
    odb::dbBox_create $region [um_to_dbu $fence_left] [um_to_dbu $bottom] \
        [um_to_dbu $fence_right] [um_to_dbu $top]
    $region setRegionType EXCLUSIVE
    set group [odb::dbGroup_create $region copy_$copy]
    set members 0
    foreach inst [$block getInsts] {
        if {[regexp "^(flop|filt|clkbuf|rstbuf)_${copy}_\[0-9\]+\$" [$inst getName]]} {
            $group addInst $inst
            incr members
        }
    }
    puts "flow: region_$copy rows [expr {$index * ($copy_rows + $band_rows)}] to\
        [expr {$index * ($copy_rows + $band_rows) + $copy_rows - 1}],\
        y [format %.2f $bottom] to [format %.2f $top] um, $members cells"
    incr index
}

# ----------------------------------------------------------------------------
# Pins, end caps, power
# ----------------------------------------------------------------------------

place_pins -hor_layers Metal3 -ver_layers Metal2

if {$endcap ne ""} {
    place_endcaps -left_edge $endcap -right_edge $endcap
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width $strap_width \
    -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Voters are fixed in the first row of each band, spread evenly, before
# the copies are placed. The global placer diverges (GPL-0305) on a
# top-level region that holds only the voters among the three fences.
# The cells of one bit's voter stand side by side.
set voters [dict create]
foreach inst [$block getInsts] {
    if {[regexp {^vote_([0-9]+)} [$inst getName] -> bit]} {
        dict lappend voters $bit [$inst getName]
    }
}
set bits [lsort -integer [dict keys $voters]]
set bands {}
for {set index 1} {$index < [llength $copies]} {incr index} {
    lappend bands [expr {$index * ($copy_rows + $band_rows) - $band_rows}]
}
set per_band [expr {int(ceil([llength $bits] / double([llength $bands])))}]
set slot [expr {($fence_right - $fence_left) / $per_band}]
set index 0
foreach bit $bits {
    set band [lindex $bands [expr {$index / $per_band}]]
    set y [expr {$margin_y + $band * $row_height}]
    set orient ""
    foreach row [$block getRows] {
        if {[lindex [$row getOrigin] 1] == [um_to_dbu $y]} {
            set orient [$row getOrient]
        }
    }
    if {$orient eq ""} {
        puts stderr "flow: no row at y = $y um for the voter of bit $bit"
        exit 1
    }
    set names  [lsort [dict get $voters $bit]]
    set widths [lmap name $names {
        expr {[[[$block findInst $name] getMaster] getWidth] / double($dbu)}
    }]
    set column [expr {$index % $per_band}]
    set x [expr {$fence_left + ($column + 0.5) * $slot - [tcl::mathop::+ {*}$widths] / 2.0}]
    set x [expr {$margin_x + round(($x - $margin_x) / $site_width) * $site_width}]
    foreach name $names width $widths {
        place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        set x [expr {$x + $width}]
    }
    incr index
}

global_placement -density 0.75
detailed_placement
filler_placement $fillers
global_connect
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal Metal1-Metal4
global_route -verbose
detailed_route -output_drc $output/route_drc.rpt -verbose 1

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

puts "flow: router violations [detailed_route_num_drvs]"
report_wire_length -summary -detailed_route

write_db      $output/$design.odb
write_def     $output/$design.def
write_verilog $output/${design}_routed.v

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

# OpenRCX with the pattern rules that the kit's LibreLane setup uses for
# its nominal corner. The same parasitics serve both timing corners.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rcx_rules
write_spef $output/$design.spef

puts "flow: die [format %.2f $die_width] by [format %.2f $die_height] um,\
    core [format %.2f $core_width] by [format %.2f $core_height] um"
