# ============================================================================
# test_datasheet.tcl    datasheet pages from small test libraries
# ============================================================================

source [file join $root tools datasheet.tcl]
set cases [file join $root tests cases]

# Each TOML read starts python3, so this file reads each document once.
rename toml::read toml::read_uncached
proc toml::read {path} {
    variable cache
    if {![info exists cache($path)]} {
        set cache($path) [read_uncached $path]
    }
    return $cache($path)
}


# Command line for the small libraries, with named values replaced. The
# card names no peers unless one is given, so the kit is not read.
proc arguments {args} {
    global root cases scratch no_peers
    set values [dict merge [dict create \
        card   $no_peers \
        lef    [file join $root lef fuv_inv_2.lef] \
        tt     [file join $cases liberty_small_tt.lib] \
        ss     [file join $cases liberty_small_ss.lib] \
        limits [file join $root signoff fuvote.limits.toml] \
        config [file join $root signoff fuvote.toml] \
        out    [file join $scratch page.md]] $args]
    set result [list -card [dict get $values card] -lef [dict get $values lef] \
                    -lib tt=[dict get $values tt] -lib ss=[dict get $values ss] \
                    -limits [dict get $values limits] -config [dict get $values config] \
                    -out [dict get $values out]]
    foreach corner {tt ss} {
        if {[dict exists $values kit_$corner]} {
            lappend result -kit $corner=[dict get $values kit_$corner]
        }
    }
    return $result
}

proc page {args} {
    return [read_file [datasheet::write [arguments {*}$args]]]
}

proc failure {args} {
    global root scratch
    if {![catch {datasheet::write [arguments {*}$args]} message]} {
        return "no error"
    }
    return [string map [list $scratch SCRATCH $root ROOT] $message]
}

# Page at another stated point, restored afterwards.
proc page_at {slew load args} {
    set saved [list $datasheet::slew_ps $datasheet::load_ff]
    set datasheet::slew_ps $slew
    set datasheet::load_ff $load
    set status [catch {page {*}$args} result]
    lassign $saved datasheet::slew_ps datasheet::load_ff
    return -code $status $result
}

# Lines from a heading up to the next heading of any level.
proc section {text heading} {
    set lines [split $text \n]
    set first [lsearch -exact $lines $heading]
    if {$first < 0} {
        return "no heading $heading"
    }
    set result {}
    foreach line [lrange $lines $first+1 end] {
        if {[string match "#*" $line]} {
            break
        }
        lappend result $line
    }
    return [join $result \n]
}

# Cells after the given leading cells of the first matching table row.
proc row {text args} {
    foreach line [split $text \n] {
        if {![string match "|*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lrange $cells 0 [llength $args]-1] eq $args} {
            return [lrange $cells [llength $args] end]
        }
    }
    return "no row $args"
}

# Paragraphs of a text joined into single lines, without headings,
# tables and comments.
proc paragraphs {text} {
    set result {}
    set current {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] in {| # <}} {
            if {[llength $current]} {
                lappend result [join $current " "]
                set current {}
            }
            continue
        }
        lappend current $line
    }
    if {[llength $current]} {
        lappend result [join $current " "]
    }
    return $result
}

# Headings whose table does not follow a sentence.
proc bare_tables {text} {
    set lines [split $text \n]
    set bare {}
    set heading ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match "#*" $line]} {
            set heading $line
        }
        if {![string match "|*" $line] || [string match "|*" [lindex $lines $index-1]]} {
            continue
        }
        set above [lindex $lines $index-2]
        if {[lindex $lines $index-1] ne "" || $above eq "" || [string match "#*" $above]
            || ![string match "*." $above]} {
            lappend bare $heading
        }
    }
    return $bare
}

proc card_text {args} {
    global root
    set text [read_file [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl]]
    regsub -line {^peer .*$} $text {} text
    return [string map $args $text]
}

# The small tt library with a second, slower timing group and a second,
# larger internal_power group on A to Y, placed first or second. The slower
# group doubles cell_rise (145.0 ps at the point) and rise_power (4.900 fJ).
proc doubled_library {order} {
    global cases
    set text [read_file [file join $cases liberty_small_tt.lib]]
    set timing_start [string first "      timing () \{" $text]
    set power_start [string first "      internal_power () \{" $text]
    set power_end [string first "    pin (A) \{" $text]
    set power_end [string last "    \}\n" $text $power_end]
    set timing [string range $text $timing_start $power_start-1]
    set power [string range $text $power_start $power_end-1]
    set slow_timing [string map {"0.040, 0.120" "0.080, 0.240" "0.060, 0.160" "0.120, 0.320"} $timing]
    set slow_power [string map {"0.0020, 0.0030" "0.0040, 0.0060" "0.0024, 0.0034" "0.0048, 0.0068"} $power]
    if {$order eq "slower first"} {
        set groups "$slow_timing$timing$slow_power$power"
    } else {
        set groups "$timing$slow_timing$power$slow_power"
    }
    return [write_file doubled_tt.lib \
                [string replace $text $timing_start $power_end-1 $groups]]
}

set no_peers [write_file no_peers.card.tcl [card_text]]

# Against the kit's own files for the peers, read once.
set inverter [page card [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl]]

# ----------------------------------------------------------------------------
# Page layout
# ----------------------------------------------------------------------------

test page_title {lrange [split $inverter \n] 0 1} {{# fuv_inv_2} {}}
test page_summary_first {string match "Inverter, drive 2. *" [lindex [split $inverter \n] 2]} 1
test page_sections {lsearch -all -inline -glob [split $inverter \n] "## *"} \
    {{## 1. Function} {## 2. Pins} {## 3. Timing} {## 4. Energy} {## 5. Leakage} {## 6. Physical} {## 7. Limits}}
test page_tables_introduced {bare_tables $inverter} {}
test page_table_aligned {
    lsort -unique [lmap line [split [section $inverter "### 3.1 Corner tt"] \n] {
        if {![string match "|*" $line]} continue
        string length $line
    }]
} 63
test page_peers_named {string match "*compared below with sg13g2_inv_1 and sg13g2_inv_2*" \
                           [lindex [paragraphs $inverter] 0]} 1

# ----------------------------------------------------------------------------
# Function and pins
# ----------------------------------------------------------------------------

test truth_table {
    set function [section $inverter "## 1. Function"]
    list [row $function A Y] [row $function 0] [row $function 1]
} {{} 1 0}
test pins_capacitance {row [section $inverter "## 2. Pins"] A} {input 3.100 2.900 3.000 2.800}
test pins_output {row [section $inverter "## 2. Pins"] Y} {output - - - -}
test pins_power {row [section $inverter "## 2. Pins"] VDD} {power - - - -}
test pins_sources {
    string match "*liberty_small_tt.lib at corner tt (1.20 V, 25 C) and liberty_small_ss.lib\
        at corner ss (1.08 V, 125 C)*" [lindex [paragraphs [section $inverter "## 2. Pins"]] 0]
} 1

# ----------------------------------------------------------------------------
# Timing against hand calculation
# ----------------------------------------------------------------------------

# The small libraries put the point halfway along index_1 and a quarter of
# the way along index_2, so each figure is the mean of its two rows, taken
# a quarter of the way from the first to the second load.
# tt cell_rise:        (0.040 + 0.060) / 2 = 0.050, (0.120 + 0.160) / 2 = 0.140,
#                      0.050 + 0.25 * 0.090 = 0.0725 ns
# tt rise_transition:  0.030 + 0.25 * (0.150 - 0.030) = 0.0600 ns
# tt cell_fall:        0.040 + 0.25 * (0.110 - 0.040) = 0.0575 ns
# tt fall_transition:  0.024 + 0.25 * (0.110 - 0.024) = 0.0455 ns
test timing_tt_rise {row [section $inverter "### 3.1 Corner tt"] fuv_inv_2 "A to Y" rise} \
    {72.5 60.0}
test timing_tt_fall {row [section $inverter "### 3.1 Corner tt"] fuv_inv_2 "A to Y" fall} \
    {57.5 45.5}

# ss cell_rise:        0.100 + 0.25 * (0.280 - 0.100) = 0.145 ns
# ss rise_transition:  0.060 + 0.25 * (0.300 - 0.060) = 0.120 ns
# ss cell_fall:        0.080 + 0.25 * (0.220 - 0.080) = 0.115 ns
# ss fall_transition:  0.048 + 0.25 * (0.220 - 0.048) = 0.091 ns
test timing_ss_rise {row [section $inverter "### 3.2 Corner ss"] fuv_inv_2 "A to Y" rise} \
    {145.0 120.0}
test timing_ss_fall {row [section $inverter "### 3.2 Corner ss"] fuv_inv_2 "A to Y" fall} \
    {115.0 91.0}

# sg13g2_inv_2 cell_rise at 0.0966 ns and 0.0234 pF is 0.0791739 ns, worked
# out in test_liberty.tcl.
test timing_kit_peer {
    lindex [row [section $inverter "### 3.1 Corner tt"] sg13g2_inv_2 "A to Y" rise] 0
} 79.2
test timing_sources {
    lindex [paragraphs [section $inverter "### 3.1 Corner tt"]] 0
} {The figures below are in ps and come from liberty_small_tt.lib and sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).}
test timing_sources_ss {
    lindex [paragraphs [section $inverter "### 3.2 Corner ss"]] 0
} {The figures below are in ps and come from liberty_small_ss.lib and sg13g2_stdcell_slow_1p08V_125C.lib at corner ss (1.08 V, 125 C).}

# ----------------------------------------------------------------------------
# Energy and leakage against hand calculation
# ----------------------------------------------------------------------------

# Capacitance in pF times voltage in V squared gives pJ, so 1 unit is
# 1000 fJ.
# tt rise_power: 0.0022 + 0.25 * (0.0032 - 0.0022) = 0.00245 pJ = 2.450 fJ
# tt fall_power: 0.0018 + 0.25 * (0.0024 - 0.0018) = 0.00195 pJ = 1.950 fJ
# ss rise_power: 0.0018 + 0.25 * (0.0026 - 0.0018) = 0.00200 pJ = 2.000 fJ
# ss fall_power: 0.0014 + 0.25 * (0.0020 - 0.0014) = 0.00155 pJ = 1.550 fJ
test energy_tt {
    set energy [section $inverter "### 4.1 Corner tt"]
    list [row $energy fuv_inv_2 "A to Y" rise] [row $energy fuv_inv_2 "A to Y" fall]
} {2.450 1.950}
test energy_ss {
    set energy [section $inverter "### 4.2 Corner ss"]
    list [row $energy fuv_inv_2 "A to Y" rise] [row $energy fuv_inv_2 "A to Y" fall]
} {2.000 1.550}
test energy_header {
    lindex [split [section $inverter "### 4.1 Corner tt"] \n] 4
} {| Cell         | Arc    | Edge | Energy (fJ) |}

# The small libraries list the group of A=1 before that of A=0, and the
# kit's when conditions also name the output (A&!Y, !A&Y).
test leakage_tt_states {
    set leakage [section $inverter "### 5.1 Corner tt"]
    list [row $leakage "A=0, Y=1"] [row $leakage "A=1, Y=0"] [row $leakage cell_leakage_power]
} {{40.00 43.54 87.08} {70.00 82.47 164.83} {55.00 63.00 125.96}}
test leakage_ss_states {
    set leakage [section $inverter "### 5.2 Corner ss"]
    list [lindex [row $leakage "A=0, Y=1"] 0] [lindex [row $leakage "A=1, Y=0"] 0]
} {400.00 900.00}

# ----------------------------------------------------------------------------
# Physical and limits
# ----------------------------------------------------------------------------

test physical_cell {
    set physical [section $inverter "## 6. Physical"]
    list [row $physical Width] [row $physical Sites] [row $physical Area]
} {{2.400 um} {5 {FuvSite, 0.48 um}} {15.120 um2}}
test physical_peers {
    set physical [section $inverter "## 6. Physical"]
    list [row $physical sg13g2_inv_1] [row $physical sg13g2_inv_2]
} {5.443 7.258}
test limits_goal {row [section $inverter "## 7. Limits"] goal} \
    {fuv_inv_2.area_um2 - 21.8 - -}
test limits_measured_elsewhere {
    lindex [paragraphs [section $inverter "## 7. Limits"]] end
} {The measured figures are printed by the sign-off run in spec/table.md and are not part of this page.}

# ----------------------------------------------------------------------------
# Tap cell
# ----------------------------------------------------------------------------

set tap [page card [file join $root cells fuv_tap fuv_tap.card.tcl] \
             lef [file join $root lef fuv_tap.lef]]

test tap_function_from_notes {lindex [paragraphs [section $tap "## 1. Function"]] 0} \
    {fuv_tap has no logic function. Tap diffusion fills both rings, with contacts strapped to the rails.}
test tap_tables_introduced {bare_tables $tap} {}
test tap_leakage {
    list [row [section $tap "### 5.1 Corner tt"] cell_leakage_power] \
        [row [section $tap "### 5.2 Corner ss"] cell_leakage_power]
} {2.50 30.00}
test tap_limits {
    set limits [section $tap "## 7. Limits"]
    list [row $limits tap_rail_current] [row $limits tap_ntap_tie] [row $limits goal]
} {{tap.rail_current_nA - 1 nA {DC current between the rails of fuv_tap}} {tap.ntap_ohm - 150 ohm {NWell to VDD, kit ntap1 formula on the drawn tap diffusion}} {no row goal}}
test tap_physical {row [section $tap "## 6. Physical"] Sites} {2 {FuvSite, 0.48 um}}

# ----------------------------------------------------------------------------
# Largest of several groups
# ----------------------------------------------------------------------------

test groups_slower_first {
    set page [page card $no_peers tt [doubled_library "slower first"]]
    list [row [section $page "### 3.1 Corner tt"] fuv_inv_2 "A to Y" rise] \
        [row [section $page "### 4.1 Corner tt"] fuv_inv_2 "A to Y" rise]
} {{145.0 60.0} 4.900}
test groups_slower_second {
    set page [page card $no_peers tt [doubled_library "slower second"]]
    list [row [section $page "### 3.1 Corner tt"] fuv_inv_2 "A to Y" rise] \
        [row [section $page "### 4.1 Corner tt"] fuv_inv_2 "A to Y" rise]
} {{145.0 60.0} 4.900}
test groups_fall_unchanged {
    set page [page card $no_peers tt [doubled_library "slower second"]]
    row [section $page "### 3.1 Corner tt"] fuv_inv_2 "A to Y" fall
} {57.5 45.5}

# ----------------------------------------------------------------------------
# Stated point at the table edges
# ----------------------------------------------------------------------------

# Load on the last index_2 point, 0.0906 pF: cell_rise is the row mean
# (0.120 + 0.160) / 2 = 0.140 ns.
test point_on_load_edge {
    row [section [page_at 96.6 90.6 card $no_peers] "### 3.1 Corner tt"] fuv_inv_2 "A to Y" rise
} {140.0 150.0}
test point_on_slew_edge {
    row [section [page_at 18.6 1.0 card $no_peers] "### 3.1 Corner tt"] fuv_inv_2 "A to Y" rise
} {40.0 20.0}
test point_past_load {
    catch {page_at 96.6 90.7 card $no_peers} message
    set message
} {liberty_small_tt.lib: fuv_inv_2 A to Y cell_rise: liberty: index_2 (load) 0.0907 is outside 0.001 to 0.0906}
test point_past_slew {
    catch {page_at 174.7 23.4 card $no_peers} message
    set message
} {liberty_small_tt.lib: fuv_inv_2 A to Y cell_rise: liberty: index_1 (slew) 0.1747 is outside 0.0186 to 0.1746}
test point_below_slew {catch {page_at 18.5 23.4 card $no_peers}} 1
test point_below_load {catch {page_at 96.6 0.9 card $no_peers}} 1
test point_restored {list $datasheet::slew_ps $datasheet::load_ff} [char::datasheet_point ps fF]

# ----------------------------------------------------------------------------
# Peers
# ----------------------------------------------------------------------------

set odd_peer [write_file odd_peer.card.tcl "[card_text]\npeer fuv_tap\n"]
set odd [page card $odd_peer kit_tt [file join $cases liberty_small_tt.lib] \
             kit_ss [file join $cases liberty_small_ss.lib]]

test peer_without_pin_timing {lindex [paragraphs [section $odd "### 3.1 Corner tt"]] end} \
    {fuv_tap has no pin A, so liberty_small_tt.lib gives no A to Y figures for it.}
test peer_without_pin_rows {row [section $odd "### 3.1 Corner tt"] fuv_tap} {no row fuv_tap}
test peer_without_pin_leakage {lindex [paragraphs [section $odd "### 5.2 Corner ss"]] end} \
    {fuv_tap has no pin A in liberty_small_ss.lib, so it is left out.}
test peer_area {row [section $odd "## 6. Physical"] fuv_tap} 6.048
test peer_not_in_kit {
    failure card [write_file lost_peer.card.tcl "[card_text]\npeer sg13g2_inv_99\n"] \
        kit_tt [file join $cases liberty_small_tt.lib] kit_ss [file join $cases liberty_small_ss.lib]
} {liberty: ROOT/tests/cases/liberty_small_tt.lib: no cell sg13g2_inv_99}

# ----------------------------------------------------------------------------
# Pin maps
# ----------------------------------------------------------------------------

# A kit library whose inverter kit_inv drives X in place of Y, with when
# conditions that name X and leakage of 45.0 (A=0) and 75.0 (A=1).
proc mapped_library {corner} {
    global cases
    set text [read_file [file join $cases liberty_small_$corner.lib]]
    set text [string map {
        "cell (fuv_inv_2)" "cell (kit_inv)"
        "pin (Y)" "pin (X)"
        "when : \"A\"" "when : \"A&!X\""
        "when : \"!A\"" "when : \"!A&X\""
    } $text]
    if {$corner eq "tt"} {
        set text [string map {"value : 70.0;" "value : 75.0;" "value : 40.0;" "value : 45.0;"} $text]
    }
    return [write_file mapped_$corner.lib $text]
}

proc mapped_page {peer_line} {
    return [page card [write_file mapped.card.tcl "[card_text]\n$peer_line\n"] \
                kit_tt [mapped_library tt] kit_ss [mapped_library ss]]
}

set mapped [mapped_page "peer kit_inv Y=X"]

test map_named {lindex [paragraphs $mapped] 0} \
    {Inverter, drive 2. It is 5 sites wide on the FuvSite row. It is compared below with kit_inv from the kit. Pin Y is compared with pin X of kit_inv.}
test map_timing {
    set timing [section $mapped "### 3.1 Corner tt"]
    list [row $timing kit_inv "A to Y" rise] [row $timing kit_inv "A to Y" fall]
} {{72.5 60.0} {57.5 45.5}}
test map_energy {row [section $mapped "### 4.2 Corner ss"] kit_inv "A to Y" rise} 2.000
test map_leakage {
    set leakage [section $mapped "### 5.1 Corner tt"]
    list [row $leakage "A=0, Y=1"] [row $leakage "A=1, Y=0"]
} {{40.00 45.00} {70.00 75.00}}
test map_no_notes {
    lsearch -all -inline -glob [paragraphs $mapped] "*has no pin*"
} {}
test map_absent_unmapped {
    lindex [paragraphs [section [mapped_page "peer kit_inv"] "### 3.1 Corner tt"]] end
} {kit_inv has no pin Y, so mapped_tt.lib gives no A to Y figures for it.}
test map_to_missing_peer_pin {
    failure card [write_file lost_pin.card.tcl "[card_text]\npeer kit_inv Y=Z\n"] \
        kit_tt [mapped_library tt] kit_ss [mapped_library ss]
} {mapped_tt.lib: kit_inv has no pin Z, to which the card maps Y}
test map_from_missing_pin {
    failure card [write_file lost_own.card.tcl "[card_text]\npeer kit_inv Q=X\n"] \
        kit_tt [mapped_library tt] kit_ss [mapped_library ss]
} {card: SCRATCH/lost_own.card.tcl: peer kit_inv maps Q, which is not a pin of the card}

# ----------------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------------

# The configuration with two more benches. The first lacks fuv_tap of the
# pair and must not be named.
set pair_config [write_file pair.toml "[read_file [file join $root signoff fuvote.toml]]
\[\[bench\]\]
name    = \"half_compare\"
command = \"true\"
cell    = \[\"fuv_inv_2\"\]

\[\[bench\]\]
name    = \"pair_compare\"
command = \"true\"
cell    = \[\"fuv_tap\", \"fuv_inv_2\"\]
"]
set pair_card [write_file pair.card.tcl "[card_text]\ncomposite kit_pair fuv_tap fuv_inv_2\n"]
set pair [page card $pair_card config $pair_config kit_tt [file join $cases liberty_small_tt.lib] \
              kit_ss [file join $cases liberty_small_ss.lib]]

test composite_named {lindex [paragraphs $pair] 0} \
    {Inverter, drive 2. It is 5 sites wide on the FuvSite row. The pair_compare bench of the sign-off run compares it with kit_pair, the kit cells fuv_tap and fuv_inv_2 wired to the same function, and prints the delay, energy and leakage ratios.}

# 6.048 + 15.120 = 21.168 um2
test composite_areas {
    set physical [section $pair "## 6. Physical"]
    list [row $physical fuv_tap] [row $physical fuv_inv_2] [row $physical "kit_pair, total"]
} {6.048 15.120 21.168}
test composite_not_compared {
    list [paragraphs [section $pair "### 3.1 Corner tt"]] \
        [lindex [split [section $pair "### 5.2 Corner ss"] \n] 4]
} {{{The figures below are in ps and come from liberty_small_tt.lib at corner tt (1.20 V, 25 C).}} {| State              | fuv_inv_2 |}}
test composite_tables_introduced {bare_tables $pair} {}
test composite_not_in_kit {
    failure card [write_file lost_part.card.tcl "[card_text]\ncomposite kit_pair fuv_tap sg13g2_nand9_1\n"] \
        kit_tt [file join $cases liberty_small_tt.lib] kit_ss [file join $cases liberty_small_ss.lib]
} {liberty: ROOT/tests/cases/liberty_small_tt.lib: no cell sg13g2_nand9_1}
test composite_without_bench {
    failure card $pair_card kit_tt [file join $cases liberty_small_tt.lib] \
        kit_ss [file join $cases liberty_small_ss.lib]
} {the card compares fuv_inv_2 with kit_pair, but fuvote.limits.toml and fuvote.toml name no bench that holds fuv_inv_2, fuv_tap and fuv_inv_2}

# ----------------------------------------------------------------------------
# Majority voter and filter
# ----------------------------------------------------------------------------

# Against the committed views and the kit's own files. Only kit figures
# and layout are checked, because the cells' own figures move with every
# characterisation.
proc library_page {cell} {
    global root
    return [page card [file join $root cells $cell $cell.card.tcl] \
                lef [file join $root lef $cell.lef] \
                tt [file join $root lib fuvote_tt.lib] ss [file join $root lib fuvote_ss.lib]]
}

set majority [library_page fuv_maj3_1]
set filter [library_page fuv_tfilt_1]

test majority_named {lindex [paragraphs $majority] 0} \
    {Majority of three, drive 1. It is 10 sites wide on the FuvSite row. The kit_compare_maj3 bench of the sign-off run compares it with kit_maj3, the kit cells sg13g2_and2_1, sg13g2_or2_1 and sg13g2_a21o_1 wired to the same function, and prints the delay, energy and leakage ratios.}

# 9.072 + 9.072 + 12.7008 = 30.8448 um2
test majority_areas {
    set physical [section $majority "## 6. Physical"]
    list [row $physical sg13g2_and2_1] [row $physical sg13g2_or2_1] \
        [row $physical sg13g2_a21o_1] [row $physical "kit_maj3, total"]
} {9.072 9.072 12.701 30.845}
test majority_no_peer_notes {lsearch -all -inline -glob [paragraphs $majority] "*sg13g2*"} \
    [list [lindex [paragraphs $majority] 0] \
         {The areas of the kit cells of kit_maj3 and their total come from sg13g2_stdcell_typ_1p20V_25C.lib at corner tt (1.20 V, 25 C).}]
test majority_tables_introduced {bare_tables $majority} {}

# Rows that name fuv_maj3_1 appear on its page alone, and rows of a
# shared bench that name no cell on the page of every cell it holds.
proc limit_rows {page} {
    lmap line [split [section $page "## 7. Limits"] \n] {
        if {![regexp {^\| (\S+)} $line -> label] || $label in {Name ------}} continue
        set label
    }
}
# The strike benches hold the voter, the inverter, the filter and the
# flip-flop, and their rows name no cell, so each of those pages lists them.
test majority_limits {limit_rows $majority} \
    {seu_single_misses seu_single_cases seu_single_copy_upsets seu_double_upsets maj3_delay_vs_kit maj3_energy_vs_kit maj3_leakage_vs_kit}
test majority_limit_row {row [section $majority "## 7. Limits"] maj3_delay_vs_kit} \
    {kit_compare_maj3.maj3_delay_ratio - 1.0 - {fuv_maj3_1 over kit_maj3, same ramp and load}}
test inverter_limits {limit_rows $inverter} \
    {seu_single_misses seu_single_cases seu_single_copy_upsets seu_double_upsets inv_2_delay_vs_kit dfrbp_clk_q_vs_kit goal}

test filter_named {lindex [paragraphs $filter] 0} \
    {Guard-gate transient filter, drive 1. It is 13 sites wide on the FuvSite row. It is compared below with sg13g2_dlygate4sd3_1 from the kit. Pin Y is compared with pin X of sg13g2_dlygate4sd3_1.}
test filter_delay_cell {lindex [paragraphs [section $filter "## 1. Function"]] end} \
    {Pulses on A shorter than the filter width are removed, high and low alike. The kit peer sg13g2_dlygate4sd3_1 is a delay cell without a filter width, so it is compared for delay, energy, leakage and area only.}
test filter_kit_timing {
    list [row [section $filter "### 3.1 Corner tt"] sg13g2_dlygate4sd3_1 "A to Y" rise] \
        [row [section $filter "### 3.2 Corner ss"] sg13g2_dlygate4sd3_1 "A to Y" fall]
} {{463.6 112.6} {737.9 161.4}}
test filter_kit_energy {row [section $filter "### 4.1 Corner tt"] sg13g2_dlygate4sd3_1 "A to Y" rise} \
    21.106
test filter_kit_leakage {
    set leakage [section $filter "### 5.1 Corner tt"]
    list [lindex [row $leakage "A=0, Y=0"] 1] [lindex [row $leakage "A=1, Y=1"] 1] \
        [lindex [row $leakage cell_leakage_power] 1]
} {409.82 389.90 399.86}
test filter_no_pin_notes {lsearch -all -inline -glob [paragraphs $filter] "*has no pin*"} {}
test filter_tables_introduced {bare_tables $filter} {}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test card_missing {failure card [file join $scratch none.card.tcl]} \
    {card: no readable file SCRATCH/none.card.tcl}
test card_garbled {failure card [write_file bad.card.tcl [card_text "sites    5" "strength 5"]]} \
    {card: SCRATCH/bad.card.tcl: invalid command name "strength"}
test card_sites_disagree {failure card [write_file four.card.tcl [card_text "sites    5" "sites    4"]]} \
    {fuv_inv_2.lef: fuv_inv_2 is 5 sites wide, the card says 4}
test lef_missing {failure lef [file join $scratch none.lef]} {lef: no readable file SCRATCH/none.lef}
test lef_garbled {
    set text [read_file [file join $root lef fuv_inv_2.lef]]
    failure lef [write_file bad.lef [string map {"SIZE 2.400 BY 6.300" "SIZE 2.400 BY six"} $text]]
} {lef: SCRATCH/bad.lef: SIZE of fuv_inv_2 is '2.400 BY six ;', not 'WIDTH BY HEIGHT ;'}
test lef_other_cell {failure lef [file join $root lef fuv_tap.lef]} \
    {lef: ROOT/lef/fuv_tap.lef: no MACRO fuv_inv_2}
test lef_unended {
    set text [read_file [file join $root lef fuv_inv_2.lef]]
    failure lef [write_file open.lef [string map {"END fuv_inv_2" ""} $text]]
} {lef: SCRATCH/open.lef: MACRO fuv_inv_2 has no END fuv_inv_2}
test liberty_missing {failure tt [file join $scratch none.lib]} \
    {liberty: no readable file SCRATCH/none.lib}
test liberty_garbled {
    set text [read_file [file join $cases liberty_small_tt.lib]]
    failure tt [write_file long_row.lib [string map {"\"0.040, 0.120\"" "\"0.040, 0.120, 0.200\""} $text]]
} {liberty: SCRATCH/long_row.lib:62: values row 1 has 3 entries, index_2 has 2}
test liberty_cell_missing {
    failure card [write_file other.card.tcl [string map {fuv_inv_2 fuv_x} [card_text]]]
} {liberty: ROOT/tests/cases/liberty_small_tt.lib: no cell fuv_x}
test liberty_wrong_corner {failure tt [file join $cases liberty_small_ss.lib]} \
    {liberty_small_ss.lib: nom_voltage is 1.08, corner tt is at 1.2 V}
test liberty_function_disagrees {
    set text [read_file [file join $cases liberty_small_tt.lib]]
    failure tt [write_file buffer.lib [string map {"function : \"!A\"" "function : \"A\""} $text]]
} {buffer.lib: function of Y is 'A', the card gives '!A'}
test limits_missing {failure limits [file join $scratch none.toml]} \
    {toml: no readable file SCRATCH/none.toml}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test options_any_order {
    set forward [read_file [datasheet::write [arguments card $no_peers]]]
    set reversed {}
    foreach {option value} [arguments card $no_peers] {
        set reversed [linsert $reversed 0 $option $value]
    }
    expr {[read_file [datasheet::write $reversed]] eq $forward}
} 1
test options_unknown {
    catch {datasheet::options [list {*}[arguments] -colour red]} message
    lindex [split $message \n] 0
} {unknown option '-colour'}
test options_missing_out {
    catch {datasheet::options [lrange [arguments] 0 end-2]} message
    lindex [split $message \n] 0
} {-out is required}
test options_bad_lib {catch {datasheet::options {-lib tt}} message; set message} \
    {-lib takes CORNER=PATH, not 'tt'}
test options_corner_unknown {failure card $no_peers kit_tt /none.lib tt [file join $cases liberty_small_tt.lib]} \
    {liberty: no readable file /none.lib}
test command_exit_code {
    set status [catch {exec tclsh [file join $root tools datasheet.tcl] \
                           {*}[arguments card [file join $scratch none.card.tcl]]} message options]
    list $status [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string map [list $scratch SCRATCH] $message]
} {1 CHILDSTATUS 1 {datasheet: card: no readable file SCRATCH/none.card.tcl}}
test command_writes_page {
    set output [file join $scratch command tap.md]
    exec tclsh [file join $root tools datasheet.tcl] {*}[arguments \
        card [file join $root cells fuv_tap fuv_tap.card.tcl] \
        lef [file join $root lef fuv_tap.lef] out $output]
    lindex [split [read_file $output] \n] 0
} {# fuv_tap}

# A one-site cell is one "site" wide.
test one_site_summary {
    set output [file join $scratch command fill.md]
    exec tclsh [file join $root tools datasheet.tcl] {*}[arguments \
        card [file join $root cells fuv_fill fuv_fill.card.tcl] \
        lef [file join $root lef fuv_fill.lef] out $output \
        tt [file join $root lib fuvote_tt.lib] ss [file join $root lib fuvote_ss.lib]]
    lindex [split [read_file $output] \n] 2
} {Row filler, rails, wells and rings only. It is 1 site wide on the FuvSite}

# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

# The hand-written sequential libraries, with the kit's own files for the
# peer sg13g2_dfrbp_1 and a LEF made from that of fuv_inv_2 at the width
# of the card's sites.
set flop_card [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]
set flop_width [format %.3f [expr {[dict get [card::read $flop_card] sites] * 0.48}]]
set flop_lef [write_file fuv_dfrbp_1.lef [string map [list \
    fuv_inv_2 fuv_dfrbp_1 "SIZE 2.400 BY 6.300" "SIZE $flop_width BY 6.300" \
] [read_file [file join $root lef fuv_inv_2.lef]]]]

proc flop_page {args} {
    global flop_card flop_lef cases
    return [page card $flop_card lef $flop_lef tt [file join $cases seq_dfrbp_tt.lib] \
                ss [file join $cases seq_dfrbp_ss.lib] {*}$args]
}

# Failures are shown without the peer, so that the kit is not read.
proc flop_failure {args} {
    global flop_lone flop_lef cases
    return [failure card $flop_lone lef $flop_lef tt [file join $cases seq_dfrbp_tt.lib] \
                ss [file join $cases seq_dfrbp_ss.lib] {*}$args]
}

# The tt library with its text changed
proc flop_library {name args} {
    global cases
    return [write_file $name [string map $args [read_file [file join $cases seq_dfrbp_tt.lib]]]]
}

# The timing group of one type from CLK cut out of the text of a library
proc without_group {text type} {
    set start [string first "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : $type;" $text]
    set end [string first "\n      \}\n" $text $start]
    return [string replace $text $start $end+8 ""]
}

set flop [flop_page]
set flop_lone [write_file flop_lone.card.tcl [string map {"peer     sg13g2_dfrbp_1" ""} \
                                                  [read_file $flop_card]]]

test flop_sections {lsearch -all -inline -glob [split $flop \n] "## *"} \
    {{## 1. Function} {## 2. Pins} {## 3. Timing} {## 4. Constraints} {## 5. Energy} {## 6. Leakage} {## 7. Physical} {## 8. Limits}}
test flop_tables_introduced {bare_tables $flop} {}
test flop_function_text {lindex [paragraphs [section $flop "## 1. Function"]] 0} \
    {The cell stores IQ, with IQN its complement. On the rising edge of CLK, IQ takes D. While RESET_B is low, IQ is 0 whatever CLK does. The outputs are Q = IQ and Q_N = IQN, in Liberty notation. The table below is computed from fuv_dfrbp_1.card.tcl. A pin marked any can take either level, and held outputs keep their levels.}
test flop_function_table {
    lmap line [split [section $flop "## 1. Function"] \n] {
        if {![string match "|*" $line]} continue
        lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}
    }
} {{CLK D RESET_B Q Q_N} {--------: ----: --------: -----: -----:} {any any 0 0 1} {rise 0 1 0 1} {rise 1 1 1 0} {{no rise} any 1 held held}}

# Delays as worked out in test_liberty.tcl. Transitions: Q from CLK rising
# (0.030 + 0.050) / 2 + 0.25 * 0.120 = 0.070 ns, Q from RESET_B falling
# 0.034 + 0.25 * 0.100 = 0.059 ns. The ss library is 1.5 times the tt one.
test flop_timing_tt {
    set timing [section $flop "### 3.1 Corner tt"]
    list [row $timing fuv_dfrbp_1 "CLK to Q" rise] [row $timing fuv_dfrbp_1 "CLK to Q" fall] \
        [row $timing fuv_dfrbp_1 "RESET_B to Q" fall] [row $timing fuv_dfrbp_1 "RESET_B to Q_N" rise]
} {{230.0 70.0} {210.0 55.0} {150.0 59.0} {190.0 76.0}}
test flop_timing_one_edge {
    set timing [section $flop "### 3.1 Corner tt"]
    list [row $timing fuv_dfrbp_1 "RESET_B to Q" rise] [row $timing fuv_dfrbp_1 "RESET_B to Q_N" fall]
} {{no row fuv_dfrbp_1 {RESET_B to Q} rise} {no row fuv_dfrbp_1 {RESET_B to Q_N} fall}}
test flop_timing_ss {row [section $flop "### 3.2 Corner ss"] fuv_dfrbp_1 "CLK to Q" rise} \
    {345.0 105.0}
# The point is a grid point of the kit's table, its second row and column.
test flop_timing_kit {
    lindex [row [section $flop "### 3.1 Corner tt"] sg13g2_dfrbp_1 "CLK to Q" rise] 0
} 286.6
test flop_timing_text {
    string match "*Arcs from CLK start at its rising edge. Arcs from RESET_B start at its\
        falling edge, which clears the cell, so each output moves one way only.*" \
        [lindex [paragraphs [section $flop "## 3. Timing"]] 0]
} 1

# Own values as worked out in test_liberty.tcl, kit setup of D rising
# 0.125782 ns from the hand calculation there.
test flop_constraints_tt {
    set checks [section $flop "### 4.1 Corner tt"]
    list [row $checks setup D rise] [lindex [row $checks setup D fall] 0] \
        [lindex [row $checks hold D rise] 0] [lindex [row $checks hold D fall] 0] \
        [lindex [row $checks recovery RESET_B rise] 0] [lindex [row $checks removal RESET_B rise] 0] \
        [lindex [row $checks "pulse width" CLK high] 0] [lindex [row $checks "pulse width" CLK low] 0] \
        [lindex [row $checks "pulse width" RESET_B low] 0]
} {{70.0 125.8} 80.0 -20.0 30.0 60.0 30.0 90.0 70.0 110.0}
test flop_constraints_ss {
    set checks [section $flop "### 4.2 Corner ss"]
    list [lindex [row $checks setup D rise] 0] [lindex [row $checks hold D rise] 0] \
        [lindex [row $checks "pulse width" RESET_B low] 0]
} {105.0 -30.0 165.0}
test flop_constraints_header {lindex [split [section $flop "### 4.1 Corner tt"] \n] 4} \
    {| Constraint  | Pin     | Edge | fuv_dfrbp_1 | sg13g2_dfrbp_1 |}

# Twelve states: RESET_B low allows Q=0 only. The hand-written values
# count up by 10 pW from 100 pW in this order, RESET_B low first.
test flop_leakage_states {
    set leakage [section $flop "### 6.1 Corner tt"]
    list [llength [lsearch -all [split $leakage \n] "| CLK=*"]] \
        [row $leakage "CLK=0, D=0, RESET_B=1, Q=1, Q_N=0"] \
        [row $leakage "CLK=1, D=1, RESET_B=0, Q=0, Q_N=1"] \
        [row $leakage "CLK=1, D=1, RESET_B=0, Q=1, Q_N=0"] \
        [row $leakage cell_leakage_power]
} {12 {150.00 652.12} {130.00 488.88} {no row {CLK=1, D=1, RESET_B=0, Q=1, Q_N=0}} {155.00 567.01}}
test flop_leakage_missing_state {
    flop_failure tt [flop_library no_state.lib "when : \"CLK&D&RESET_B&Q&!Q_N\";" \
                         "when : \"CLK&D&RESET_B&Q&Q_N\";"]
} {no_state.lib: no leakage_power group of fuv_dfrbp_1 holds at CLK=1, D=1, RESET_B=1, Q=1, Q_N=0}
test flop_physical {row [section $flop "## 7. Physical"] sg13g2_dfrbp_1} 52.618

# Energy from the point halfway along index_1 and a quarter along index_2.
# Q from CLK, rise_power: (0.0040 + 0.0044) / 2 = 0.0042, (0.0060 + 0.0064)
# / 2 = 0.0062, 0.0042 + 0.25 * 0.0020 = 0.0047 pJ = 4.700 fJ. Q from
# RESET_B, fall_power: 0.0022 + 0.25 * 0.0020 = 0.0027 pJ. Q_N from
# RESET_B, rise_power: 0.0028 + 0.25 * 0.0020 = 0.0033 pJ.
test flop_energy_tt {
    set energy [section $flop "### 5.1 Corner tt"]
    list [row $energy fuv_dfrbp_1 "CLK to Q" rise] [row $energy fuv_dfrbp_1 "CLK to Q" fall] \
        [row $energy fuv_dfrbp_1 "RESET_B to Q" fall] [row $energy fuv_dfrbp_1 "RESET_B to Q_N" rise] \
        [row $energy fuv_dfrbp_1 "RESET_B to Q" rise]
} {4.700 3.700 2.700 3.300 {no row fuv_dfrbp_1 {RESET_B to Q} rise}}
test flop_energy_ss {row [section $flop "### 5.2 Corner ss"] fuv_dfrbp_1 "CLK to Q_N" rise} 8.550
# The point is a grid point of the kit's table, its second row and column.
test flop_energy_kit {row [section $flop "### 5.1 Corner tt"] sg13g2_dfrbp_1 "CLK to Q" rise} \
    46.553
test flop_power_missing {
    flop_failure tt [flop_library no_power.lib "        related_pin : \"RESET_B\";\n        fall_power" \
                         "        related_pin : \"D\";\n        fall_power"]
} {no_power.lib: fuv_dfrbp_1 has no power arc from RESET_B to Q}

test flop_ff_missing {flop_failure tt [flop_library no_ff.lib "ff (IQ, IQN)" "latch (IQ, IQN)"]} \
    {no_ff.lib: liberty: cell fuv_dfrbp_1 has 0 ff groups, not one}
test flop_ff_disagrees {
    flop_failure ss [flop_library falling.lib "clocked_on : \"CLK\"" "clocked_on : \"!CLK\"" \
                         "nom_voltage : 1.2" "nom_voltage : 1.08" "nom_temperature : 25" \
                         "nom_temperature : 125"]
} {falling.lib: ff group of fuv_dfrbp_1: clocked_on is '!CLK', not 'CLK'}
test flop_function_disagrees {
    flop_failure tt [flop_library swapped.lib "function : \"IQ\"" "function : \"IQN\""]
} {swapped.lib: function of Q is 'IQN', the card gives 'IQ'}
test flop_setup_missing {
    flop_failure tt [write_file no_setup.lib [without_group \
        [read_file [file join $cases seq_dfrbp_tt.lib]] setup_rising]]
} {no_setup.lib: fuv_dfrbp_1 setup of D: liberty: cell fuv_dfrbp_1 has no setup_rising timing group on pin D related to CLK}
test flop_clear_arc_missing {
    flop_failure tt [flop_library no_clear.lib "timing_type : clear;" "timing_type : preset;"]
} {no_clear.lib: fuv_dfrbp_1 has no timing arc from RESET_B to Q}
test flop_width_garbled {
    flop_failure tt [flop_library long_width.lib "\"0.060, 0.080, 0.250\"" "\"0.060, 0.080\""]
} {liberty: SCRATCH/long_width.lib:120: values row 1 has 2 entries, index_1 has 3}

# A peer that lacks the hold of D shows a dash and a note.
proc flop_peer_library {corner} {
    global cases
    set text [read_file [file join $cases seq_dfrbp_$corner.lib]]
    set text [string map {"cell (fuv_dfrbp_1)" "cell (kit_flop)"} [without_group $text hold_rising]]
    return [write_file kit_flop_$corner.lib $text]
}
set flop_peer [flop_page card [write_file kit_flop.card.tcl [string map \
    {"peer     sg13g2_dfrbp_1" "peer     kit_flop"} [read_file $flop_card]]] \
    kit_tt [flop_peer_library tt] kit_ss [flop_peer_library ss]]

test flop_peer_gap {
    set checks [section $flop_peer "### 4.1 Corner tt"]
    list [row $checks setup D rise] [row $checks hold D rise] [row $checks hold D fall] \
        [lindex [paragraphs $checks] end]
} {{70.0 70.0} {-20.0 -} {30.0 -} {kit_flop_tt.lib gives no rise hold of D for kit_flop. kit_flop_tt.lib gives no fall hold of D for kit_flop.}}
test flop_peer_timing {row [section $flop_peer "### 3.2 Corner ss"] kit_flop "RESET_B to Q_N" rise} \
    {285.0 114.0}

# ----------------------------------------------------------------------------
# Domino voter
# ----------------------------------------------------------------------------

# The hand-written domino libraries hold fuv_dmaj3_1 and its peer
# fuv_maj3_1, which is read from the same files. No kit file is named, so
# a page that needed the kit would fail.
set domino_card [file join $root cells fuv_dmaj3_1 fuv_dmaj3_1.card.tcl]

proc domino_arguments {args} {
    global domino_card root cases
    return [list card $domino_card lef [file join $root lef fuv_dmaj3_1.lef] \
                tt [file join $cases domino_small_tt.lib] \
                ss [file join $cases domino_small_ss.lib] {*}$args]
}

proc domino_page {args} {
    return [page {*}[domino_arguments {*}$args]]
}

proc domino_failure {args} {
    return [failure {*}[domino_arguments {*}$args]]
}

# The tt library with its text changed
proc domino_library {name args} {
    global cases
    return [write_file $name [string map $args [read_file [file join $cases domino_small_tt.lib]]]]
}

# The check group of one type on one pin cut out of the tt library
proc domino_without_check {name pin type} {
    global cases
    set text [read_file [file join $cases domino_small_tt.lib]]
    set start [string first "    pin ($pin) \{" $text]
    set start [string first "      timing () \{\n        related_pin : \"CLK\";\n        timing_type : $type;" \
                   $text $start]
    set end [string first "\n      \}\n" $text $start]
    return [write_file $name [string replace $text $start $end+8 ""]]
}

set domino [domino_page]

test domino_sections {lsearch -all -inline -glob [split $domino \n] "## *"} \
    {{## 1. Function} {## 2. Pins} {## 3. Timing} {## 4. Input checks} {## 5. Energy} {## 6. Leakage} {## 7. Physical} {## 8. Comparison} {## 9. Limits}}
test domino_tables_introduced {bare_tables $domino} {}
test domino_peer_named {lindex [paragraphs $domino] 0} \
    {Footed domino majority of three, drive 1. It is 10 sites wide on the FuvSite row. It is compared below with fuv_maj3_1 of the same library.}

test domino_function_text {lindex [paragraphs [section $domino "## 1. Function"]] 0} \
    {The function is Y = CLK & ((A & B) | (B & C) | (C & A)), in Liberty notation. While CLK is low the node dyn precharges and Y is low, whatever A, B and C do. While CLK is high the cell evaluates, and A, B and C may then only rise. The table below is computed from fuv_dmaj3_1.card.tcl, and a pin marked any can take either level.}
test domino_function_table {
    set function [section $domino "## 1. Function"]
    list [llength [lsearch -all [split $function \n] "|*"]] [row $function A B C CLK] \
        [row $function any any any 0] [row $function 0 1 1 1] [row $function 1 0 0 1]
} {11 Y 0 1 0}
test domino_notes {
    string match "*set_multicycle_path -setup 0 and -hold -1 on A, B and C." \
        [lindex [paragraphs [section $domino "## 1. Function"]] end]
} 1
test domino_pins {
    set pins [section $domino "## 2. Pins"]
    list [row $pins CLK] [row $pins B]
} {{input 3.000 2.900 3.000 2.900} {input 4.200 4.000 4.200 4.000}}

# Halfway along index_1 and a quarter along index_2, as for the inverter.
# CLK cell_rise: (0.050 + 0.070) / 2 = 0.060, (0.130 + 0.170) / 2 = 0.150,
#                0.060 + 0.25 * 0.090 = 0.0825 ns
# CLK cell_fall: 0.040 + 0.25 * (0.080 - 0.040) = 0.050 ns
# A cell_rise:   0.070 + 0.25 * (0.160 - 0.070) = 0.0925 ns
# The ss library is twice the tt one.
test domino_timing_tt {
    set timing [section $domino "### 3.1 Corner tt"]
    list [row $timing fuv_dmaj3_1 "CLK to Y" rise] [row $timing fuv_dmaj3_1 "CLK to Y" fall] \
        [row $timing fuv_dmaj3_1 "A to Y" rise] [row $timing fuv_dmaj3_1 "A to Y" fall]
} {{82.5 60.0} {50.0 44.0} {92.5 60.0} {no row fuv_dmaj3_1 {A to Y} fall}}
test domino_timing_ss {row [section $domino "### 3.2 Corner ss"] fuv_dmaj3_1 "B to Y" rise} \
    {193.0 120.0}
test domino_timing_no_peer_rows {row [section $domino "### 3.1 Corner tt"] fuv_maj3_1} \
    {no row fuv_maj3_1}

# The point lies halfway along both slew indices, so each check is the mean
# of the first two values of the first two rows.
# setup of A: (0.040 + 0.060 + 0.080 + 0.100) / 4 = 0.070 ns
# hold of A:  (-0.020 + 0.000 + 0.020 + 0.040) / 4 = 0.010 ns
# setup of B: (0.050 + 0.070 + 0.090 + 0.110) / 4 = 0.080 ns
# hold of C:  (-0.030 - 0.010 + 0.010 + 0.030) / 4 = 0
test domino_checks_tt {
    set checks [section $domino "### 4.1 Corner tt"]
    list [row $checks setup A] [row $checks hold A] [row $checks setup B] [row $checks hold C]
} {{fall {CLK rise} 70.0} {fall {CLK fall} 10.0} {fall {CLK rise} 80.0} {fall {CLK fall} 0.0}}
test domino_checks_ss {lindex [row [section $domino "### 4.2 Corner ss"] setup B] end} 160.0

# CLK rise_power: 0.0032 + 0.25 * (0.0042 - 0.0032) = 0.00345 pJ
# CLK fall_power: 0.0022 + 0.25 * (0.0026 - 0.0022) = 0.0023 pJ
# A rise_power:   0.0028 + 0.25 * (0.0038 - 0.0028) = 0.00305 pJ
test domino_energy_tt {
    set energy [section $domino "### 5.1 Corner tt"]
    list [row $energy fuv_dmaj3_1 "CLK to Y" rise] [row $energy fuv_dmaj3_1 "CLK to Y" fall] \
        [row $energy fuv_dmaj3_1 "A to Y" rise] [row $energy fuv_dmaj3_1 "A to Y" fall]
} {3.450 2.300 3.050 {no row fuv_dmaj3_1 {A to Y} fall}}
test domino_energy_ss {row [section $domino "### 5.2 Corner ss"] fuv_dmaj3_1 "CLK to Y" fall} 4.600

# Sixteen states over A, B, C and CLK, counting up by 10 pW from 100 pW in
# that order, with four times as much at ss.
test domino_leakage {
    set leakage [section $domino "### 6.1 Corner tt"]
    list [llength [lsearch -all [split $leakage \n] "| A=*"]] \
        [row $leakage "A=0, B=1, C=1, CLK=1, Y=1"] [row $leakage "A=0, B=1, C=1, CLK=0, Y=0"] \
        [row $leakage cell_leakage_power] \
        [row [section $domino "### 6.2 Corner ss"] "A=1, B=1, C=1, CLK=1, Y=1"]
} {16 170.00 160.00 175.00 1000.00}
test domino_physical {
    set physical [section $domino "## 7. Physical"]
    list [row $physical Area] [row $physical fuv_maj3_1]
} {{30.240 um2} {no row fuv_maj3_1}}

# fuv_dmaj3_1: slowest rise is B to Y, 96.5 ps; the only fall is from CLK,
# 50.0 ps; energy 3.450 + 2.300 = 5.750 fJ. fuv_maj3_1: B to Y rise
# 0.094 + 0.25 * (0.224 - 0.094) = 0.1265 ns, A to Y fall
# 0.070 + 0.25 * (0.160 - 0.070) = 0.0925 ns, energy from A
# 0.00445 + 0.0033 = 0.00775 pJ. Ratios: 96.5 / 126.5 = 0.763,
# 50.0 / 92.5 = 0.541, 5.750 / 7.750 = 0.742, 175 / 120 = 1.458.
test domino_comparison_tt {
    set comparison [section $domino "### 8.1 Corner tt"]
    lmap label {{Slowest rise delay (ps)} {Slowest fall delay (ps)} {Energy of a rise and a fall (fJ)}
        {Leakage (pW)} {Area (um2)}} {row $comparison $label}
} {{96.5 126.5 0.76} {50.0 92.5 0.54} {5.750 7.750 0.74} {175.00 120.00 1.46} {30.240 30.240 1.00}}
test domino_comparison_ss {row [section $domino "### 8.2 Corner ss"] "Leakage (pW)"} \
    {700.00 480.00 1.46}
test domino_comparison_sources {lindex [paragraphs [section $domino "### 8.1 Corner tt"]] 0} \
    {The figures below come from domino_small_tt.lib at corner tt (1.20 V, 25 C).}

# The peer is the library's own cell, so one that the library lacks fails
# even where the kit file holds it.
test domino_peer_missing {
    set text [string map {"peer      fuv_maj3_1" "peer      fuv_maj3_9"} [read_file $domino_card]]
    domino_failure card [write_file lost_voter.card.tcl $text]
} {liberty: ROOT/tests/cases/domino_small_tt.lib: no cell fuv_maj3_9}
test domino_peer_in_kit_only {
    domino_failure tt [domino_library no_voter.lib "cell (fuv_maj3_1)" "cell (fuv_maj3_2)"] \
        kit_tt [file join $cases domino_small_tt.lib] kit_ss [file join $cases domino_small_ss.lib]
} {liberty: SCRATCH/no_voter.lib: no cell fuv_maj3_1}
test domino_peer_output_missing {
    domino_failure tt [domino_library peer_unwired.lib \
        "pin (Y) \{\n      direction : output;\n      function : \"(A" \
        "pin (X) \{\n      direction : output;\n      function : \"(A"]
} {peer_unwired.lib: fuv_maj3_1 has no pin Y}

test domino_setup_missing {domino_failure tt [domino_without_check no_setup.lib B setup_rising]} \
    {no_setup.lib: fuv_dmaj3_1 setup of B: liberty: cell fuv_dmaj3_1 has no setup_rising timing group on pin B related to CLK}
test domino_hold_missing {domino_failure tt [domino_without_check no_hold.lib C hold_falling]} \
    {no_hold.lib: fuv_dmaj3_1 hold of C: liberty: cell fuv_dmaj3_1 has no hold_falling timing group on pin C related to CLK}
test domino_hold_garbled {
    domino_failure tt [domino_library rising_hold.lib "timing_type : hold_falling;" "timing_type : hold_rising;"]
} {rising_hold.lib: fuv_dmaj3_1 hold of A: liberty: cell fuv_dmaj3_1 has no hold_falling timing group on pin A related to CLK}
test domino_clock_unmarked {
    set text [string map {"clock : true;" ""} [read_file [file join $cases domino_small_ss.lib]]]
    domino_failure ss [write_file no_clock.lib $text]
} {no_clock.lib: pin CLK of fuv_dmaj3_1 is not marked clock : true}
test domino_precharge_missing {
    domino_failure tt [domino_library no_precharge.lib "cell_fall (delay_2x2)" "cell_low (delay_2x2)"]
} {no_precharge.lib: fuv_dmaj3_1 CLK to Y cell_fall: liberty: no group has a cell_fall table}

# ----------------------------------------------------------------------------
# Committed pages
# ----------------------------------------------------------------------------

# Page regenerated from the committed views and the kit's own files, 1
# when it matches its committed copy.
proc committed_matches {name} {
    global root scratch
    set output [datasheet::write [list -card cells/$name/$name.card.tcl \
        -lef lef/$name.lef -lib tt=lib/fuvote_tt.lib -lib ss=lib/fuvote_ss.lib \
        -limits signoff/fuvote.limits.toml -config signoff/fuvote.toml \
        -out [file join $scratch committed $name.md]]]
    expr {[read_file $output] eq [read_file [file join $root doc datasheets $name.md]]}
}

test committed_pages {
    set differ {}
    foreach path [lsort [glob -directory [file join $root doc datasheets] *.md]] {
        set name [file rootname [file tail $path]]
        if {![committed_matches $name]} {
            lappend differ $name
        }
    }
    set differ
} {}
